* ---------------------------------------------------------------------------
* hantrim_bias.spice  Bias legs from the core current
* ---------------------------------------------------------------------------
* The VBN, VBC and VCM legs are copies of one MP_OUT unit, so they follow
* the core's PTAT current and die with it. The DAC reference follows the
* pair's gm through a copy of the first stage. EN low takes G2 to VDDA and
* the bias gates to their off rails.

.subckt hantrim_bias VDDA VSSA G2 VBG VBN VBC VCM IDAC EN ENB VBL

* ------------------------------------------------------------ enable
XIEP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2:1 for balanced edges, L 0.5 for leakage hot
XIEN ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width, L 0.5 for leakage hot
* Long and narrow, so its leakage at 110 C does not walk the held G2
XPG2 G2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long and narrow for low leakage hot

* ------------------------------------------------------------ VBN
XHPN VDDC ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit of MP_OUT, the same drop at the same current
XPN  PN  G2 VDDC VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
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
XHPC VDDC ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit of MP_OUT, the same drop at the same current
XPC  VBC G2 VDDC VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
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
XHPV VDDC ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit of MP_OUT, the same drop at the same current
XPV  VCM G2 VDDC VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MP_OUT unit copy, about 0.9 uA
XRV1 VCM VV1 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV2 VV1 VV2 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV3 VV2 VV3 VSSA sky130_fd_pr__res_high_po w=1 l=300  $ 98 kOhm each
XRV4 VV3 VE  VSSA sky130_fd_pr__res_high_po w=1 l=130  $ trims VCM onto the tap common mode
XQVa VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ four units, the density of Q1
XQVb VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ as above
XQVc VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ as above
XQVd VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40  $ as above

* ------------------------------------------------------------ DAC reference
* The loop of the reference closes at G1R. Its loop-gain bench opens it
* there, so the reference is a subcircuit of its own.
XDREF VDDA VSSA VBG VBN VBC IDAC G1R G1R EN ENB hantrim_dacref  $ DAC reference and IDAC

* Wire loads
Cwire_vbn  VBN  VSSA 20f  $ estimate, dropped when drawn
Cwire_vbc  VBC  VSSA 20f  $ estimate, dropped when drawn
Cwire_vcm  VCM  VSSA 20f  $ estimate, dropped when drawn
Cwire_idac IDAC VSSA 20f  $ estimate, dropped when drawn
Cwire_g1r  G1R  VSSA 20f  $ estimate, dropped when drawn

.ends hantrim_bias

* ---------------------------------------------------------------- DAC reference
.subckt hantrim_dacref VDDA VSSA VBG VBN VBC IDAC G1R GC EN ENB

* ------------------------------------------------------------ copy of the first stage
* A quarter-scale copy of the first stage (pair unit, tail share, cascodes
* and mirror) is driven by a VBG divider with DV of about 5.1 mV between its
* gates. A loop sets IDAC so that 16 DAC units cancel DV in the copy, so the
* input-referred step is DV/64 and follows the pair's gm at any inversion
* level. The copy runs from VDDR behind a standard-Vt header, so its lvt
* devices do not leak in power-down.
XHDR VDDR ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ header, a few mV at 0.9 uA; L 0.5 for leakage

* DV divider, about 0.1 uA from VBG. The taps sit near the calibration
* common mode, so the copy's body effect follows the pair's.
XDV1  VBG  dv1  VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 1.95 MOhm segment
XDV2  dv1  RGA  VSSA sky130_fd_pr__res_high_po w=0.35 l=1500  $ 1.46 MOhm, puts the taps under VCM for headroom at ss_cold
XDVD  RGA  RGB  VSSA sky130_fd_pr__res_high_po w=0.35 l=56.73 $ about 57 kOhm, sets DV and so the step in the middle of its window
XDV3  RGB  dv3  VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 1.95 MOhm segment
XDV4  dv3  dv4  VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 1.95 MOhm segment
XDV5  dv4  dv5  VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 1.95 MOhm segment
XDV6  dv5  dv6  VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 1.95 MOhm segment
XDV7  dv6  VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 1.95 MOhm segment

* Tail share, a quarter of the op-amp's two VBN units
XRT1 RTL  VBN  rt1  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two in series for half a unit
XRT2 rt1  VBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two in series for half a unit

* Pair copy, one 100 um2 unit a side against four in hantrim_pair
XRA  RDA  RGA  RTL  VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pair unit, the pair's current density
XRB  RDB  RGB  RTL  VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pair unit, the pair's current density
XRCA RMA  VBC  RDA  VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrower than a quarter of XMC1, room for the cascode at ss_cold
XRCB G1R  VBC  RDB  VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrower than a quarter of XMC2, room for the cascode at ss_cold
XRLA RMA  RMA  VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ mirror unit, one a side
XRLB G1R  RMA  VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ mirror unit, one a side

* Sixteen DAC units into the high side cancel DV
XRU1 VDDA IDAC RCU hantrim_bias_dac8  $ DAC units, 16 for a step of DV/64
XRU2 VDDA IDAC RCU hantrim_bias_dac8  $ DAC units, 16 for a step of DV/64
XRUC RDA  VCASR RCU VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ cell cascode, as in hantrim_opamp
XRVF VDDR IDAC VCASR VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ follower, cascode gate about 0.35 V under IDAC
XRVS1 VCASR VBN rvs1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA
XRVS2 rvs1  VBN rvs2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA
XRVS3 rvs2  VBN rvs3 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA
XRVS4 rvs3  VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA

* ------------------------------------------------------------ IDAC
* IDAC sits on a short diode, fast against the 1.3 pF of DAC gates, and
* G1R trims it through XKCT. The sink is a quarter of a VBN unit.
XKD  IDAC IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ short diode, about half the sink, small gate
XKCT IDAC GC   VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ G1R sits at RMA when settled at tt, so the hold on RMA starts the loop near its end point
XKS1 IDAC VBN  ks1  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy
XKS2 ks1  VBN  ks2  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy
XKS3 ks2  VBN  ks3  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy
XKS4 ks3  VBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 4 in series for a 1/4 copy
* Loop compensation, the dominant pole at G1R and a zero near the IDAC pole
XCG1R G1R gz   sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, dominant pole
XRG1R gz  VDDR VSSA sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 MOhm, zero under the IDAC pole
XUI  IDAC EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up in power-down, L 0.5 for leakage
XUG  G1R  EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds XKCT off in power-down

* ------------------------------------------------------------ IDAC wake boost
* IDAC starts from VDDA after EN and slews on its own sink, too slowly for
* the search. Half a VBN unit pulls it down for about 3 us after EN, timed
* by Rtb and Ctb, and is then cut. The short diode brings IDAC back from
* below within a fraction of a microsecond. G1R is held at the copy's
* mirror diode, near its working point, until the copy runs, because the
* copy's output current of a few tens of nA would take over 10 us to pull
* G1R back from a rail after the start-up.
XTBP TBS  ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ timer switch, L 0.5 for leakage
XRTB1 TBS  rtb1 VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, two for 4 MOhm
XRTB2 rtb1 TB   VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, two for 4 MOhm
XCTB TB   VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, 4 us with Rtb, trips near 2.8 us; 3 MOhm ended the boost early at ss_cold
XTBN TB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ empties Ctb in power-down
XTIP TBB  TB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width, L for low leakage hot
XTIN TBB  TB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as above
XBU1 IDAC VBN  bu1  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two in series for half a unit
XBU2 bu1  VBN  BS   VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, two in series for half a unit
XBSW BS   TBB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ near ground, full gate drive
XTDP TBD  TBB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sharp release of G1R, L for low leakage hot
XTDN TBD  TBB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as above
* The copy's mirror takes about 2 us to come down after the core starts, so
* G1R is released about 2.8 us after the boost ends.
XRTE1 TBD  rte1 VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, two for 4 MOhm
XRTE2 rte1 TE   VSSA sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, two for 4 MOhm
XCTE TE   VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, 2.8 us past the boost
XTEN TE   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ empties Cte in power-down
XTFP TEB  TE   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width, L for low leakage hot
XTFN TEB  TE   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as above
XTGP TED  TEB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as above
XTGN TED  TEB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as above
XSGR G1R  TED  RMA  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ G1R to the mirror diode until TED rises; lvt for gate drive at ss_cold

* Wire loads
Cwire_rga  RGA  VSSA 20f  $ estimate, dropped when drawn
Cwire_rgb  RGB  VSSA 20f  $ estimate, dropped when drawn

.ends hantrim_dacref

* ---------------------------------------------------------------- DAC units
* Eight copies of the DAC unit in hantrim_opamp, drains joined
.subckt hantrim_bias_dac8 VDDA IDAC OUT
XU1 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU2 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU3 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU4 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU5 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU6 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU7 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
XU8 OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ DAC unit
.ends hantrim_bias_dac8
