* ----------------------------------------------------------------------------
* hantrim_cmp.spice  Calibration comparator, replica and auto-zeroed inverter
* ----------------------------------------------------------------------------

.subckt hantrim_cmp VDDA VSSA G1 VBN RST_CMP CAL CMP

* ============================================================================
* Phase logic
* ============================================================================

* Logic gates use L = 0.5 um, because minimum-length devices leak up to tens
* of nA each at ff_hot while CAL is low.
XMcbp    CALB CAL     VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMcbn    CALB CAL     VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage

* replica reset, RSTN = not (RST_CMP and CAL)
XMrna1   RSTN RST_CMP VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMrna2   RSTN CAL     VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMrna3   RSTN RST_CMP RNS  VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMrna4   RNS  CAL     VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage

XMri1p   RST1 RSTN    VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMri1n   RST1 RSTN    VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage

* auto-zero, AZ = RST1 delayed, or CAL low
* The long inverter opens the auto-zero about 1.5 ns after the replica's
* reset, so the step that the reset switch leaves on D is absorbed.
XMrdp    RD   RST1    VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L sets the delay
XMrdn    RD   RST1    VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L sets the delay

XMaza1   AZ   RD      VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMaza2   AZ   CAL     VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMaza3   AZ   RD      AZS  VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMaza4   AZS  CAL     VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage

* ============================================================================
* Comparator bias
* ============================================================================

* The sinks take VBN through an RC filter. Their drains swing by volts in
* every decision, and through their gate-drain capacitance that kicked the
* op-amp's tail by several mV; the slow mirror then turned the kick into
* tens of nA on G1 and moved the threshold by two steps
* (doc/failures/cmp-bias-kick.md).
XRbn     VBN  VBNC    VSSA sky130_fd_pr__res_high_po w=0.35 l=1000      $ 1 MOhm, 1 us with Cbn, far slower than a bit
XCbn     VBNC VSSA         sky130_fd_pr__cap_mim_m3_1 w=22 l=22        $ 1 pF, takes a 1.7 V drain kick as under 1 mV

* ============================================================================
* Replica supply
* ============================================================================

* The replica runs from VDDA itself, like MP_OUT. Once the reset opens, G1
* floats on the drains of the mirror and on the replica's own gate, which
* are referred to VDDA, so G1 follows VDDA ripple and the replica's
* source-to-gate voltage does not. A filtered replica supply left about a
* third of the ripple on G1 as input (doc/failures/cmp-calibration-under-ripple.md).

* ============================================================================
* Replica stage
* ============================================================================

* header, wide for a drop of a few mV
XMhead   RS   CALB    VDDA VDDA sky130_fd_pr__pfet_01v8    w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ few mV drop on, std Vt off

* one MP_OUT unit and one VBN sink unit
XMrep    D    G1      RS   VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ MP_OUT unit
XMsink   D    VBNC    VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ VBN sink unit

* The clamp carries the sink current when G1 rises far enough to cut the
* replica off, so D does not fall to VSSA and the next reset starts near its
* settled level whichever way the previous decision went.
XMclmp   RS   G1      D    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min size lvt, L limit

* reset switch and dummy
* The fast edge leaves about 85 % of the switch's charge on G1, not half,
* which sets the dummy's length.
XMrs     G1   RSTN    D    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ on at ss_cold, 2x min W
XMrsd    G1   RST1    G1   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ cancels XMrs charge

* ============================================================================
* Auto-zeroed gain stage
* ============================================================================

* The gain stage is referred to VDDA like the replica: a PMOS input with its
* source at VDDA and a VBN current sink as its load. Its trip point sits a
* fixed source-to-gate voltage below VDDA, so supply ripple moves X, D and
* the trip point together. An inverter on an RC-filtered supply tripped near
* half its own supply and turned the whole ripple on D into input
* (doc/failures/cmp-calibration-under-ripple.md).
XCc      D    X         sky130_fd_pr__cap_mim_m3_1 w=5  l=5      $ 50 fF, about 5x the stage input

XMinvh   HI   CALB    VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ header, small drop
XMinvp   Y    X       HI   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ lvt keeps X above VSSA at ss_cold, long L
XMinvn   Y    VBNC    VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half a VBN sink unit, 0.5 uA load

* The auto-zero switch stays closed while CAL is low, with X parked at VSSA
* and Y pulled to VSSA by the sink, so nothing across it leaks. It is a PMOS
* because X auto-zeroes about one source-to-gate voltage below VDDA.
XMazi1   AZB  AZ      VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMazi2   AZB  AZ      VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMaz     X    AZB     Y    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min size lvt, on at ss_cold
XMpark   X    CALB    VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage

* ============================================================================
* Output
* ============================================================================

* Z = not (Y and CAL)
XMna1    Z    Y       VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMna2    Z    CAL     VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMna3    Z    Y       ZS   VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage
XMna4    ZS   CAL     VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage

XMop     CMP  Z       VDDA VDDA sky130_fd_pr__pfet_01v8    w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2x for a symmetric edge
XMon     CMP  Z       VSSA VSSA sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min W, L for leakage

* wire loads
* G1 is routed over an n-well tied to VDDA (a layout rule of this block), so
* its wire capacitance is referred to VDDA and G1 follows supply ripple
* while the replica integrates.
Cwire_g1  G1      VDDA 5f  $ wire estimate over VDDA well, dropped when drawn
Cwire_rst RST_CMP VSSA 5f  $ wire estimate, dropped when drawn
Cwire_cal CAL     VSSA 5f  $ wire estimate, dropped when drawn
Cwire_cmp CMP     VSSA 5f  $ wire estimate, dropped when drawn

.ends hantrim_cmp
