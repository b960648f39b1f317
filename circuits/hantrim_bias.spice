* ---------------------------------------------------------------------------
* hantrim_bias.spice  Bias legs from the core current
* ---------------------------------------------------------------------------
* The VBN, VBC and VCM legs are copies of one MP_OUT unit, so they follow
* the core's PTAT current and die with it. The DAC reference follows VBG
* over a resistor. EN low takes G2 to VDDA and the bias gates to their off
* rails.

.subckt hantrim_bias VDDA VSSA G2 VBG VBN VBC VCM IDAC EN ENB VBL

* ------------------------------------------------------------ enable
XIEP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XIEN ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
* Long and narrow, so its leakage at 110 C does not walk the held G2
XPG2 G2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long and narrow for low leakage hot

* ------------------------------------------------------------ VBN
XPN  PN  G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
* Tail bound. During the wake XLN saturates once the VBN diode carries the
* current of the start-up floor multiplier (VBL from hantrim_startup), so
* the op-amp tail stays under 1.5 times its settled current whatever G2
* does. After the wake it sits in triode under XPN's drain and costs the
* copy nothing.
XLN  PN  VBL VBN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMbr in hantrim_startup; a quarter of a bias unit's gate charge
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
* A bias unit through an Rb copy into a copy of Q1 tracks the taps'
* common mode. The leg runs at a third of the core current, so the
* resistor is about 3.5 times Rb to make up the lower VEB.
XPV  VCM G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
XRV1 VCM VV1 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV2 VV1 VV2 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV3 VV2 VV3 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV4 VV3 VE  VSSA sky130_fd_pr__res_high_po w=1 l=130  $ trims VCM onto the tap common mode
XQVa VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ four units, the density of Q1
XQVb VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ as above
XQVc VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ as above
XQVd VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ as above

* ------------------------------------------------------------ DAC reference
* A current conveyor holds RT at VBG, so RT sinks VBG/Rdac and the trim
* step follows VBG over a res_high_po resistor instead of the PTAT tail.
* Its output is a copy of the VBG side of a pair whose tail is one VBN unit,
* so VBR can never carry more than two units, the op-amp's own tail, and
* the DAC scales down from there. This holds at start-up too.
XKT  CT   VBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, conveyor tail about 0.9 uA
XKA  VDDA RT   CT   VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion at half the tail, keeps CT near 0.7 V
XKB  PG   VBG  CT   VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XKA
XKD  PG   PG   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit as the diode
XKP1 RT   PG   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units, 2:1 into Rdac
XKP2 RT   PG   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units, 2:1 into Rdac
XKQ1 VBR  PG   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units, copy of the Rdac current
XKQ2 VBR  PG   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units, copy of the Rdac current
XKU  PG   EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up in power-down, L 0.5 for leakage

* Rdac, ten segments of 98 kOhm and one of 69 kOhm, 1.05 MOhm. The value
* keeps the largest step, at ff_hot, under 80 uV.
XRD1  RT   rd1  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD2  rd1  rd2  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD3  rd2  rd3  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD4  rd3  rd4  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD5  rd4  rd5  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD6  rd5  rd6  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD7  rd6  rd7  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD8  rd7  rd8  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD9  rd8  rd9  VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD10 rd9  rd10 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm segment
XRD11 rd10 VSSA VSSA sky130_fd_pr__res_high_po w=1 l=210  $ 69 kOhm, sets the step
* RT dominates the conveyor loop, whose gain is near 20
XCRT RT VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, keeps the second pole at PG well above the crossing

XKR  VBR  VBR  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit as the diode, like VBN
XKC  VBR  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum clamp, off in normal operation

* ------------------------------------------------------------ IDAC
* Four bias units in series sink 1/4 of the VBR current from a diode of
* 136 DAC units, which sets the unit current. The IDAC node carries the
* gates of all 127 DAC units, so the reference current is kept large for
* it to settle within the start-up.
XNI1  IDAC VBR NI1  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy
XNI2  NI1  VBR NI2  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy
XNI3  NI2  VBR NI3  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy
XNI4  NI3  VBR VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy

XPI1  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI2  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI3  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI4  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI5  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI6  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI7  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI8  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI9  VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI10 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI11 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI12 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI13 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI14 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI15 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI16 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XPI17 VDDA IDAC hantrim_bias_diode8  $ 8 DAC units, 17 for 136
XUI  IDAC EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up in power-down, L 0.5 for leakage

* ------------------------------------------------------------ IDAC wake boost
* IDAC starts from VDDA after EN and slews at about 70 mV/us on its own
* sink, too slowly for the search. Two VBR units pull it down for about
* 3 us after EN, timed by Rtb and Ctb, and are then cut. IDAC comes back
* up to its working level from below within a few diode time constants.
XTBP TBS  ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ timer switch, L 0.5 for leakage
XRTB1 TBS  rtb1 VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, two for 4 MOhm
XRTB2 rtb1 TB   VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, two for 4 MOhm
XCTB TB   VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, 4 us with Rtb, trips near 2.8 us; 3 MOhm ended the boost early at ss_cold
XTBN TB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ empties Ctb in power-down
XTIP TBB  TB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width, L for low leakage hot
XTIN TBB  TB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as above
XBU1 IDAC VBR  BS   VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two for 8 times the IDAC sink
XBU2 IDAC VBR  BS   VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two for 8 times the IDAC sink
XBSW BS   TBB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ near ground, full gate drive

* Wire loads
Cwire_vbn  VBN  VSSA 20f  $ estimate, dropped when drawn
Cwire_vbc  VBC  VSSA 20f  $ estimate, dropped when drawn
Cwire_vcm  VCM  VSSA 20f  $ estimate, dropped when drawn
Cwire_idac IDAC VSSA 20f  $ estimate, dropped when drawn
Cwire_rt   RT   VSSA 20f  $ estimate, dropped when drawn
Cwire_pg   PG   VSSA 20f  $ estimate, dropped when drawn
Cwire_vbr  VBR  VSSA 20f  $ estimate, dropped when drawn

.ends hantrim_bias

* ---------------------------------------------------------------- DAC diode
* Eight diode-connected copies of the DAC unit in hantrim_opamp
.subckt hantrim_bias_diode8 VDDA IDAC
XU1 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU2 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU3 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU4 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU5 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU6 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU7 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU8 IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
.ends hantrim_bias_diode8
