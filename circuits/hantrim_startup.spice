* ----------------------------------------------------------------------------
* hantrim_startup.spice  Core start-up and supply-good detector
* ----------------------------------------------------------------------------

.subckt hantrim_startup VDDA VSSA G2 VBG EN DONE SUPOK VBL FADE

* ============================================================================
* Enable
* ============================================================================
XMen_p   ENB   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMen_n   ENB   EN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

* ============================================================================
* Sense chain
* ============================================================================
* One chain serves both detectors. With the core alive, MD is hard on and the
* chain is a plain divider of VDDA with the supply-good tap TS. With the core
* dead, MD is off, no current flows and A rises to VDDA.

* supply switch
XMtop    TOP   ENB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long L for low leakage hot, its drop is inside the ratio trim

* divider, about 1 MOhm per 1000 um
XRtop    TOPX  TS    VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1165   $ sets TS = 0.80 VDDA with Rbot, rising trip VBG/0.80

* Floor-phase tap. From DONE until the floor is cut (DL), VBG rests on the
* floor at 0.85 to 0.90 of its working value and rises through the fade,
* so a comparison with TS at 0.80 of VDDA read a good supply at 1.35 V
* (VBG 1.06 V against TS 1.10 V at tt) and SUPOK rose. In that window Rx
* puts TS at 0.75 of VDDA: at 1.35 V TS is 1.01 V, under the floor, and at
* 1.62 V it is 1.21 V, over VBG until SUPOK rises at ss_cold. The switches
* short Rx before DONE (the core-alive trip keeps its chain current),
* after the cut, and once SUPOK is high (the hysteresis of Rhys then adds).
XRx      TOP   TOPX  VSSA  sky130_fd_pr__res_high_po     w=0.35 l=437    $ 0.44 MOhm, TS from 0.80 to 0.75 of VDDA
XMxd     TOP   DONE  TOPX  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ shorts Rx while DONE is low; source near VDDA, full drive
XMxp     TOP   PD    TOPX  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ shorts Rx once the floor is cut
XMxs     TOP   SOKB  TOPX  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ shorts Rx while SUPOK is high
XRbot1   TS    TM1   VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1200   $ 4.8 MOhm with the three below, 0.27 uA in the chain
XRbot2   TM1   TM2   VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1200   $ as above
XRbot3   TM2   TM3   VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1200   $ as above
XRbot4   TM3   TH    VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1205   $ as above, trimmed for the rising trip

* supply-good hysteresis, shorted while SUPOK is low
XRhys    TH    A     VSSA  sky130_fd_pr__res_high_po     w=0.35 l=880    $ raises TS by 3 %, about 55 mV of hysteresis
XMhys    TH    SOKB  A     VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch near ground, full gate drive

* core-alive sense
XMD      A     VBG   S     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ W/L 1/48, near its zero-TC current at the trip
XRdeg    S     VSSA  VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1400   $ 1.4 MOhm lifts the rising trip to about 1.05 V
XMdeg    S     DONE  VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ shorts Rdeg once DONE is high, the hysteresis
* A is held at VDDA in power-down, which reads as a dead core. Held at
* VSSA, it read as alive the moment EN rose, and the wake by EN asserted
* DONE 1 us later, before the core had started.
XMaset   A     EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, chain already cut

Cwire_ts TS    VSSA  5f  $ wire estimate, dropped when drawn
Cwire_a  A     VSSA  5f  $ wire estimate, dropped when drawn

* The chain is several MOhm with its own capacitance, so on a fast ramp A
* lags VDDA and BD reads a dead core as alive. At ff_hot that lasted long
* enough to assert DONE at VBG near 0.58 V. The capacitor to VDDA makes A
* follow the ramp until MD pulls it down.
XCa      VDDA  A     sky130_fd_pr__cap_mim_m3_1  w=7 l=7      $ about 100 fF, three times the ground capacitance at A

* ============================================================================
* Core-alive filter and DONE
* ============================================================================
* alive = NOR(A, ENB)
XMb_p1   BX    A     VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ series pair, twice the nfet width
XMb_p2   BD    ENB   BX    VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ as above
XMb_n1   BD    A     VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMb_n2   BD    ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

* RC filter
XRfd     BD    FD    VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1000   $ 1 MOhm
XCfd     FD    VSSA  sky130_fd_pr__cap_mim_m3_1  w=14 l=14               $ 0.4 pF, 0.4 us with Rfd, 25x down at 10 MHz
XMfdclr  FD    ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ empties Cfd in 10 ns

* Schmitt trigger
XMsd_p1  SDP   FD    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMsd_p2  DONEB FD    SDP   VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
XMsd_p3  SDP   DONEB VSSA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, equal to the stack for wide hysteresis
XMsd_n1  DONEB FD    SDN   VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMsd_n2  SDN   FD    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
XMsd_n3  SDN   DONEB VDDA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, equal to the stack for wide hysteresis

* output
XMdo_p   DONE  DONEB VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the logic input and wire, about 10 fF
XMdo_n   DONE  DONEB VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

* ============================================================================
* G2 start-up clamp
* ============================================================================
* fade ramp and release delay
* FADE rises from DONE with 3.2 us and is the gate of XMtie, so the floor
* fades over 1 to 2 us instead of being cut. A cut floor left G2 on its
* gate capacitance while the first stage was wound up, and VREF peaked at
* 1.28 to 1.31 V under supply ripple. DLS lags FADE by another 2 us and
* cuts the replica and the multiplier once XMtie is off.
XRdl     DONE  FADE  VSSA  sky130_fd_pr__res_high_po     w=0.35 l=2000   $ 2 MOhm, 3.2 us with Cdl
XCdl     FADE  VSSA  sky130_fd_pr__cap_mim_m3_1  w=28 l=28               $ 1.6 pF; XMtie off about 2.5 us after DONE at tt
XMdlclr  FADE  ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ empties Cdl in 10 ns
* At the cut FADE is taken to VDDA. At ff_hot G2 sits 0.4 V under VDDA and
* XMtie was still on when KR was cleared, which pulled G2 160 mV down.
* At L 0.15 XMdlu2 leaked about 250 nA at ff_hot in power-down, with the
* whole supply across it.
* The lift also waits for DONE. Without XMdlu3, FADE held high kept PD low
* through DLS, so a dead core with DONE low and the floor off was a DC
* solution, and the operating point at ss_cold found it.
XMdlu1   DLU   PD    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ with XMdlu2, lifts Cdl in about 30 ns
XMdlu3   DLD   DONEB DLU   VDDA  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as XMdlu1, open while DONE is low
XMdlu2   FADE  ENB   DLD   VDDA  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ open in power-down, where XMdlclr holds FADE
XRds     FADE  DLS   VSSA  sky130_fd_pr__res_high_po     w=0.35 l=2000   $ 2 MOhm, 2 us with Cds
XCds     DLS   VSSA  sky130_fd_pr__cap_mim_m3_1  w=22 l=22               $ 1 pF; cut lands 1 us after XMtie is off
XMdsclr  DLS   ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ empties Cds in 10 ns
XMdl1_p  DLB   DLS   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMdl1_n  DLB   DLS   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
XMdl2_p  DL    DLB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
XMdl2_n  DL    DLB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

* PD = NOR(DL, ENB)
XMpd_p1  PX    DL    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ series pair, twice the nfet width
XMpd_p2  PD    ENB   PX    VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ as above
XMpd_n1  PD    DL    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMpd_n2  PD    ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

XMpi_p   PDB   PD    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMpi_n   PDB   PD    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

* Floor on G2. Until the fade, G2 is tied to the diode KR, a replica of
* five MP_OUT units fed by twice the multiplier current, so with the first
* stage idle MP_OUT runs at 8/5 of the sink, 0.69 to 0.84 of its working
* current, and VBG approaches its final value from below. Each nA that the
* first stage pulls through the tie is 8/5 nA in MP_OUT. With two units,
* a floor at 1.10 of the working current held VBG 80 mV high at ff_hot
* through the fade, and the pull of 4 nA a nA overshot VREF to 1.29 V
* before DONE at ss_rc_low (doc/failures/wake-peak-under-injection.md).
XMrsw    RS    PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58  $ cuts the replica and the floor current at the cut; wide for a small drop
XMrep1   KR    KR    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ MP_OUT unit, five for 8/5 of the sink in MP_OUT
XMrep2   KR    KR    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ as above
XMrep3   KR    KR    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ as above
XMrep4   KR    KR    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ as above
XMrep5   KR    KR    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ as above
XMsink1  KR    FG    VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ copy of XMfn1; two carry the floor current
XMsink2  KR    FG    VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XMtie    G2    FADE  KR    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ lvt passes KR near 0.9 V at ss_cold; at w=1 the first stage pulled G2 40 mV through it

* After release, KR is taken to VSSA, so XMtie sees G2 as its source and a
* reverse gate drive. Left near VDDA, KR made XMtie leak into G2 at ff_hot
* and VREF sagged 80 mV during the search, while G2 sat on its hold
* capacitor. In power-down KR is left to float, so nothing leaks to VSSA.
XMkclr   KR    PDB   KE    VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, so it cannot pull G2 through XMtie while that turns off
XMken    KE    EN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ open in power-down, so KR floats

Cwire_g2 G2    VSSA  5f  $ wire estimate, dropped when drawn

* Floor current
* A beta multiplier in weak inversion sinks n Vt ln(8) over res_high_po,
* which follows the core's PTAT current over process and temperature and
* does not move with VDDA. The resistor floor that it replaced ran from 0.84
* to 1.18 of the working current between ss_hot_low and ff_hot.
XMfp1    FP    FP    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ MP_OUT unit as the diode
XMfp2    FG    FP    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 1:1 with XMfp1
XMfn1    FG    FG    VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ weak inversion near 2 uA
XMfn2    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ eight units of XMfn1
XMfn3    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XMfn4    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XMfn5    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XMfn6    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XMfn7    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XMfn8    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XMfn9    FP    FG    FB    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as above
XRfb     FB    VSSA  VSSA  sky130_fd_pr__res_high_po     w=0.35 l=52     $ MP_OUT on the floor at 0.69 to 0.84 of its working current, ss_cold to ff_hot
XMfclr   FG    PDB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds the multiplier off after release

* multiplier start-up, off once FU follows RS
XMfc     FU    FP    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ copy, lifts FU once the multiplier runs
XRfu     FU    VSSA  VSSA  sky130_fd_pr__res_high_po     w=0.35 l=2000   $ 2 MOhm, pulls FU low while the multiplier is off
XMfk     FG    FU    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feeds FG while FU is low

* Tail bound
* VBL is the gate of XLN in the VBN leg of hantrim_bias, which passes the
* copy of G2 into the VBN diode up to the multiplier current and no
* further. The op-amp tail is two VBN units, so it stays near twice that
* current however far the first stage pulls G2. XMbr and XMbn replicate XLN
* and the VBN diode at the multiplier current. After the cut, VBL is taken
* slowly to VDDA and XLN passes the copy in full.
XMbp     LQ    FP    RS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ MP_OUT unit, copy of the multiplier current
* Without XMbq, VBL fed RS backwards through XMbp after the cut, and the
* replica and XMkclr held VBL low enough at ss_cold to bound the settled tail.
XMbq     VBL   PDB   LQ    VDDA  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ opens at the cut, blocks the path back into RS
XMbr     VBL   VBL   LM    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ replica of XLN
XMbn     LM    LM    LS    VSSA  sky130_fd_pr__nfet_01v8_lvt w=2    l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ replica of the VBN diode, bias unit
XMbsw    LS    PD    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ about 1 mV at the multiplier current, so the bound moves under 4 %; L for low leakage hot
* VBL is lifted over about 1 us. XLN's gate charge kicked VBN by 3 mV
* when VBL rose in 0.2 us, and the tail pulled VREF 6 mV up just before CAL.
XMbu     VBL   PD    BU    VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, about 0.7 uA into Cbl
XMbuen   BU    ENB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ open in power-down, so VBL falls and the stack cannot leak through XMbsw
XCbl     VBL   VSSA  sky130_fd_pr__cap_mim_m3_1  w=32 l=32               $ 2 pF, sets the rise of VBL with XMbu

* ============================================================================
* Supply-good comparator
* ============================================================================
* bias from the core current
XMcsw    CS    ENB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ power-down switch, blocks lvt leakage
XMcopy   NB    G2    CS    VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1/16 of an MP_OUT unit, 60 nA
XMnb     NB    NB    VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ diode for the tail and sink
XMnbclr  NB    ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ turns the tail and sink off in power-down

* input filters
XRvf     VBG   VBGF  VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1000   $ 1 MOhm
XCvf     VBGF  VSSA  sky130_fd_pr__cap_mim_m3_1  w=10 l=10               $ 0.2 pF, 0.5 us with Rvf and Cvp
XCts     TS    VSSA  sky130_fd_pr__cap_mim_m3_1  w=16 l=16               $ 0.5 pF, 0.5 us with the 0.95 MOhm chain source

* VBGF start at DONE
* Until DONE, VBGF follows VBG through the bypass and Cvp is held at VDDA.
* At DONE, Cvp is shared onto VBGF, so the comparison starts about 0.6 of
* the way from VBG to VDDA while TS settles from the level that Rdeg held
* it at before DONE, about 70 mV high at 1.35 V. Started on a lagging VBGF,
* it read a good supply at 1.35 V for 1.5 us after DONE, and SUPOK rose.
XMvb_n   VBGF  DONEB VBG   VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ bypass, VBGF without lag at DONE
XMvb_p   VBGF  DONE  VBG   VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above, passes VBG near 1.2 V
XCvp     VP    VSSA  sky130_fd_pr__cap_mim_m3_1  w=12 l=12               $ 0.29 pF, 0.6 of the filter capacitance
XMvp     VP    DONE  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ charges Cvp to VDDA, no DC path
XMvj     VP    DONEB VBGF  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ shares Cvp at DONE; L for low leakage hot in power-down

* pair and mirror
XMtail   TAIL  NB    VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1:1 with the diode, 60 nA
XMin1    DX    VBGF  TAIL  VSSA  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt for headroom at 1.24 V common mode and 1.5 V supply
XMin2    O     TS    TAIL  VSSA  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as above
XMld1    DX    DX    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ same current density as Mo2p, no systematic offset
XMld2    O     DX    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as above
XMoset   O     EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ parks O at VDDA in power-down

* second stage, O rests near the tail voltage when the supply is good
XMo2sw   O2S   ENB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ blocks Mo2p leakage in power-down
XMo2p    O2    O     O2S   VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt for 0.7 V of drive at ss_cold; narrow so it stays off hot
XMo2n    O2    NB    VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58   $ half the tail, 30 nA
XMo2clr  O2    ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds O2 low in power-down

Cwire_vbg VBG  VSSA  5f  $ wire estimate, dropped when drawn

* ============================================================================
* Supply-good filter and SUPOK
* ============================================================================
XMi2_p   O2B   O2    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMi2_n   O2B   O2    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

* good = NOR(O2B, DONEB)
XMbs_p1  BSX   O2B   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ series pair, twice the nfet width
XMbs_p2  BS    DONEB BSX   VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ as above
XMbs_n1  BS    O2B   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMbs_n2  BS    DONEB VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

* RC filter
XRfs     BS    FS    VSSA  sky130_fd_pr__res_high_po     w=0.35 l=1000   $ 1 MOhm
XCfs     FS    VSSA  sky130_fd_pr__cap_mim_m3_1  w=22 l=22               $ 1 pF, 1 us with Rfs; 0.5 pF let SUPOK rise at 1.35 V in the detect bench
XMfsclr  FS    ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ empties Cfs in 10 ns

* Schmitt trigger
XMss_p1  SSP   FS    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMss_p2  SOKB  FS    SSP   VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
XMss_p3  SSP   SOKB  VSSA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, equal to the stack for wide hysteresis
XMss_n1  SOKB  FS    SSN   VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, L for low leakage hot
XMss_n2  SSN   FS    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
XMss_n3  SSN   SOKB  VDDA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, equal to the stack for wide hysteresis

* output
XMso_p   SUPOK SOKB  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the logic input and wire, about 10 fF
XMso_n   SUPOK SOKB  VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above

.ends hantrim_startup
