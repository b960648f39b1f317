* ---------------------------------------------------------------------------
* hantrim_bias.spice  Bias legs from the core current
* ---------------------------------------------------------------------------
* Every leg is a copy of one MP_OUT unit, so the bias follows the core's
* PTAT current and dies with it. EN low takes G2 to VDDA and the bias
* gates to their off rails.

.subckt hantrim_bias VDDA VSSA G2 VBG VBN VBC VCM IDAC EN ENB

* ------------------------------------------------------------ enable
XIEP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XIEN ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
* Long and narrow, so its leakage at 110 C does not walk the held G2
XPG2 G2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long and narrow for low leakage hot

* ------------------------------------------------------------ VBN
XPN  VBN G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
* Floor from VBG through 2 MOhm, about 0.3 uA. Without it a large move
* of G2 (start-up overshoot, injection) starves the tail below the trim
* DAC's current, the cascodes cut off and the loop falls to the dead state.
XRFN1 VBG rfn1 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN2 rfn1 rfn2 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN3 rfn2 rfn3 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN4 rfn3 rfn4 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN5 rfn4 rfn5 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN6 rfn5 rfn6 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN7 rfn6 rfn7 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN8 rfn7 rfn8 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN9 rfn8 rfn9 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN10 rfn9 rfn10 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN11 rfn10 rfn11 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN12 rfn11 rfn12 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN13 rfn12 rfn13 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN14 rfn13 rfn14 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN15 rfn14 rfn15 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN16 rfn15 rfn16 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN17 rfn16 rfn17 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN18 rfn17 rfn18 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN19 rfn18 rfn19 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFN20 rfn19 VBN VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XMN  VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, W/L 1/4 for about 0.6 V
XDN  VBN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum clamp, off in normal operation

* ------------------------------------------------------------ VBC
* Two stacked bias units put VBC near 1.25 V, so the cascode sources sit
* near 0.75 V, 0.3 V over the tail.
XPC  VBC G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
* Floor from VDDA through 2 MOhm, opened in power-down
XFC  VBCF ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ floor switch, standard-Vt for low leakage
XRFC1 VBCF rfc1 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC2 rfc1 rfc2 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC3 rfc2 rfc3 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC4 rfc3 rfc4 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC5 rfc4 rfc5 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC6 rfc5 rfc6 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC7 rfc6 rfc7 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC8 rfc7 rfc8 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC9 rfc8 rfc9 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC10 rfc9 rfc10 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC11 rfc10 rfc11 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC12 rfc11 rfc12 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC13 rfc12 rfc13 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC14 rfc13 rfc14 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC15 rfc14 rfc15 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC16 rfc15 rfc16 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC17 rfc16 rfc17 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC18 rfc17 rfc18 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC19 rfc18 rfc19 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XRFC20 rfc19 VBC VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm, 20 in series for 2 MOhm
XMC1 VBC VBC VCS VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two stacked for VBC near 1.3 V
XMC2 VCS VCS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two stacked for VBC near 1.3 V
XDC  VBC ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum clamp, off in normal operation

* ------------------------------------------------------------ VCM
* A bias unit through an Rb copy into one pnp unit tracks the taps'
* common mode. The leg runs at a third of the core current, so the
* resistor is about 3.5 times Rb to make up the lower VEB.
XPV  VCM G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
XRV1 VCM VV1 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV2 VV1 VV2 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV3 VV2 VV3 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV4 VV3 VE  VSSA sky130_fd_pr__res_high_po w=1 l=130  $ trims VCM onto the tap common mode
XQV  VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one core unit

* ------------------------------------------------------------ IDAC
* The DAC reference is taken from VBN, so every trim current scales with
* the op-amp tail and can never outgrow it. A reference taken from VBG
* across a resistor through an OTA was tried first. It swung far during the
* start-up overshoot, swamped the first stage and let the core collapse.
* Both ratios are made of identical units, so they hold over process and
* temperature: sixteen bias units in series sink 1/16 of a unit (about
* 58 nA) from a diode of 34 DAC units, which sets 1.7 nA a DAC unit and
* a step of 79 uV at tt.

* Sink, 16 bias units in series
XNI1  IDAC VBN NI1  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI2  NI1  VBN NI2  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI3  NI2  VBN NI3  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI4  NI3  VBN NI4  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI5  NI4  VBN NI5  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI6  NI5  VBN NI6  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI7  NI6  VBN NI7  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI8  NI7  VBN NI8  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI9  NI8  VBN NI9  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI10 NI9  VBN NI10 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI11 NI10 VBN NI11 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI12 NI11 VBN NI12 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI13 NI12 VBN NI13 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI14 NI13 VBN NI14 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI15 NI14 VBN NI15 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy
XNI16 NI15 VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 16 in series for a 1/16 copy

* Diode, 34 DAC units
XPI1  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI2  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI3  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI4  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI5  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI6  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI7  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI8  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI9  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI10 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI11 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI12 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI13 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI14 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI15 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI16 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI17 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI18 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI19 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI20 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI21 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI22 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI23 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI24 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI25 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI26 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI27 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI28 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI29 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI30 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI31 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI32 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI33 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XPI34 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit, 34 in parallel
XUI  IDAC EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up in power-down, L 0.5 for leakage

* Wire loads
Cwire_vbn  VBN  VSSA 20f  $ estimate, dropped when drawn
Cwire_vbc  VBC  VSSA 20f  $ estimate, dropped when drawn
Cwire_vcm  VCM  VSSA 20f  $ estimate, dropped when drawn
Cwire_idac IDAC VSSA 20f  $ estimate, dropped when drawn

.ends hantrim_bias
