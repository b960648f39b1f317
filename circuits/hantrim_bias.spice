* ---------------------------------------------------------------------------
* hantrim_bias.spice  Bias legs from the core current
* ---------------------------------------------------------------------------
* Every leg is a copy of one MP_OUT unit, so the bias follows the core's
* PTAT current and dies with it. EN low takes G2 to VDDA and the bias
* gates to their off rails.

.subckt hantrim_bias VDDA VSSA G2 VBG VBN VBC VCM IDAC EN ENB

* ------------------------------------------------------------ enable
XIEP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIEN ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPG2 G2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ VBN
XPN  VBN G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN  VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN  VBN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------ VBC
* Two stacked bias units put VBC near 1.25 V, so the cascode sources sit
* near 0.75 V, 0.3 V over the tail.
XPC  VBC G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 VBC VBC VCS VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 VCS VCS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC  VBC ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------ VCM
* A bias unit through an Rb copy into one pnp unit tracks the taps'
* common mode. The leg runs at a third of the core current, so the
* resistor is about 3.5 times Rb to make up the lower VEB.
XPV  VCM G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRV1 VCM VV1 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRV2 VV1 VV2 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRV3 VV2 VV3 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRV4 VV3 VE  VSSA sky130_fd_pr__res_high_po w=1 l=130
XQV  VSSA VSSA VE sky130_fd_pr__pnp_05v5_W3p40L3p40

* ------------------------------------------------------------ IDAC
* The OTA holds VS at VBG, so the reference PMOS carries VBG over
* 20 x 98 kOhm of res_high_po (about 0.63 uA). Its gate is IDAC, and the
* input-referred trim step stays flat over temperature.
XMT  OTAS VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA  OTAD VS  OTAS VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB  IDAC VBG OTAS VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA  OTAD OTAD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB  IDAC OTAD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI  VS IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Miller capacitor across the reference PMOS splits the IDAC and VS poles
XCM  IDAC VS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XUI  IDAC EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD1  VS  RD1  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD2  RD1 RD2  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD3  RD2 RD3  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD4  RD3 RD4  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD5  RD4 RD5  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD6  RD5 RD6  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD7  RD6 RD7  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD8  RD7 RD8  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD9  RD8 RD9  VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD10 RD9 RD10 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD11 RD10 RD11 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD12 RD11 RD12 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD13 RD12 RD13 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD14 RD13 RD14 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD15 RD14 RD15 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD16 RD15 RD16 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD17 RD16 RD17 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD18 RD17 RD18 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD19 RD18 RD19 VSSA sky130_fd_pr__res_high_po w=1 l=300
XRD20 RD19 VSSA VSSA sky130_fd_pr__res_high_po w=1 l=300

* Wire loads
Cwire_vbn  VBN  VSSA 20f  $ estimate, dropped when drawn
Cwire_vbc  VBC  VSSA 20f  $ estimate, dropped when drawn
Cwire_vcm  VCM  VSSA 20f  $ estimate, dropped when drawn
Cwire_idac IDAC VSSA 20f  $ estimate, dropped when drawn

.ends hantrim_bias
