* ----------------------------------------------------------------------------
* hantrim_startup.spice  Core start-up and supply-good detector
* ----------------------------------------------------------------------------

.subckt hantrim_startup VDDA VSSA G2 VBG EN DONE SUPOK

* ============================================================================
* Enable
* ============================================================================
XMen_p  ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen_n  ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Sense chain
* ============================================================================
* One chain serves both detectors. Once the core is alive, MD is hard on and
* the chain is a plain divider of VDDA with the supply-good tap TS. While the
* core is dead, MD is off and A floats up to VDDA.

* supply switch
XMtop   TOP ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider, ratio sets the supply-good rising threshold
XRtop   TOP TS   VSSA sky130_fd_pr__res_high_po w=0.35 l=1165
XRbot1  TS  TM1  VSSA sky130_fd_pr__res_high_po w=0.35 l=1200
XRbot2  TM1 TM2  VSSA sky130_fd_pr__res_high_po w=0.35 l=1200
XRbot3  TM2 TM3  VSSA sky130_fd_pr__res_high_po w=0.35 l=1200
XRbot4  TM3 TH   VSSA sky130_fd_pr__res_high_po w=0.35 l=1205

* supply-good hysteresis, shorted until SUPOK rises
XRhys   TH  A    VSSA sky130_fd_pr__res_high_po w=0.35 l=880
XMhys   TH  SOKB A VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core-alive sense device, weak inversion near 0.15 uA
XMD     A   VBG  S  VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration lifts the rising threshold, shorted once DONE is high
XRdeg   S   VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=2000
XMdeg   S   DONE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamp
XMaclr  A   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwire_ts TS VSSA 5f  $ wire estimate, dropped when drawn
Cwire_a  A  VSSA 5f  $ wire estimate, dropped when drawn

* ============================================================================
* Core-alive path
* ============================================================================
* alive = NOR(A, ENB)
XMb_p1  BX   A    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_p2  BD   ENB  BX   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_n1  BD   A    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb_n2  BD   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter, 1 MOhm and 1 pF
XRfd    BD  FD   VSSA sky130_fd_pr__res_high_po w=0.35 l=1000
XCfd    FD  VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMfdclr FD  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger
XMsd_p1 SDP  FD   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd_p2 DONEB FD  SDP  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd_p3 SDP  DONEB VSSA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd_n1 DONEB FD  SDN  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd_n2 SDN  FD   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd_n3 SDN  DONEB VDDA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XMdo_p  DONE DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdo_n  DONE DONEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* G2 pull-down
* ============================================================================
* PD = NOR(DONE, ENB)
XMpd_p1 PX   DONE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpd_p2 PD   ENB  PX   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpd_n1 PD   DONE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd_n2 PD   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sized to overpower the op-amp output, whose bias grows as G2 falls.
XMpull  G2   PD   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cwire_g2 G2 VSSA 5f  $ wire estimate, dropped when drawn

* ============================================================================
* Supply-good comparator
* ============================================================================
* bias from the core current, 1/16 of an MP_OUT unit
XMcsw   CS   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcopy  NB   G2   CS   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb    NB   NB   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbclr NB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input filters, 1 MOhm and 0.5 pF on the core side, chain and 0.5 pF on the tap
XRvf    VBG  VBGF VSSA sky130_fd_pr__res_high_po w=0.35 l=1000
XCvf    VBGF VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCts    TS   VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pair and mirror
XMtail  TAIL NB   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin1   DX   VBGF TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2   O    TS   TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMld1   DX   DX   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMld2   O    DX   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoset  O    EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, O rests near the tail voltage when the supply is good
XMo2sw  O2S  ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2p   O2   O    O2S  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2n   O2   NB   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo2clr O2   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwire_vbg VBG VSSA 5f  $ wire estimate, dropped when drawn

* ============================================================================
* Supply-good path
* ============================================================================
XMi2_p  O2B  O2   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2_n  O2B  O2   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* good = NOR(O2B, DONEB)
XMbs_p1 BSX  O2B  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbs_p2 BS   DONEB BSX VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbs_n1 BS   O2B  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbs_n2 BS   DONEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter, 1 MOhm and 1 pF
XRfs    BS  FS   VSSA sky130_fd_pr__res_high_po w=0.35 l=1000
XCfs    FS  VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMfsclr FS  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger
XMss_p1 SSP  FS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMss_p2 SOKB FS   SSP  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMss_p3 SSP  SOKB VSSA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMss_n1 SOKB FS   SSN  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMss_n2 SSN  FS   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMss_n3 SSN  SOKB VDDA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XMso_p  SUPOK SOKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMso_n  SUPOK SOKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hantrim_startup
