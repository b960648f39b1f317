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
* Replica supply
* ============================================================================

* Two RC sections, about 15 kOhm and 8 pF each, drop about 30 mV at 1 uA.
* G1 holds its level against VSSA once the reset opens, so any ripple left on
* the replica's source acts as input. Gate capacitors are used for their
* density (about 0.8 pF a unit).
XRrep1   VDDA VDDM VSSA sky130_fd_pr__res_high_po w=0.35 l=14.3  $ 15 kOhm, narrow for area
XRrep2   VDDM VDDR VSSA sky130_fd_pr__res_high_po w=0.35 l=14.3  $ 15 kOhm, narrow for area
XMdm1    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm2    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm3    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm4    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm5    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm6    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm7    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm8    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm9    VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdm10   VSSA VDDM    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr1    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr2    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr3    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr4    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr5    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr6    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr7    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr8    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr9    VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit
XMdr10   VSSA VDDR    VSSA VSSA sky130_fd_pr__nfet_01v8    w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 $ filter unit

* ============================================================================
* Replica stage
* ============================================================================

* header, wide for a drop of a few mV
XMhead   RS   CALB    VDDR VDDR sky130_fd_pr__pfet_01v8    w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ few mV drop on, std Vt off

* one MP_OUT unit and one VBN sink unit
XMrep    D    G1      RS   VDDR sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ MP_OUT unit
XMsink   D    VBN     VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ VBN sink unit

* The clamp carries the sink current when G1 rises far enough to cut the
* replica off, so the draw on VDDR, and with it the next decision, does not
* depend on the previous one.
XMclmp   RS   G1      D    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min size lvt, L limit

* reset switch and dummy
* The fast edge leaves about 85 % of the switch's charge on G1, not half,
* which sets the dummy's length.
XMrs     G1   RSTN    D    VDDR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ on at ss_cold, 2x min W
XMrsd    G1   RST1    G1   VDDR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ cancels XMrs charge

* ============================================================================
* Auto-zeroed inverter
* ============================================================================

XRinv    VDDA VDDI VSSA sky130_fd_pr__res_high_po w=0.35 l=150   $ 150 kOhm, tau 270 ns
XCinv    VDDI VSSA      sky130_fd_pr__cap_mim_m3_1 w=30 l=30     $ 1.8 pF
XCc      D    X         sky130_fd_pr__cap_mim_m3_1 w=5  l=5      $ 50 fF, about 5x the inverter input

XMinvh   HI   CALB    VDDI VDDI sky130_fd_pr__pfet_01v8    w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ header, small drop
XMinvp   Y    X       HI   VDDI sky130_fd_pr__pfet_01v8    w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ std Vt, long L, low current
XMinvn   Y    X       VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ lvt for gm at ss_cold, long L

* The auto-zero switch stays closed while CAL is low, with X parked at VSSA,
* so nothing across it leaks.
XMaz     X    AZ      Y    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ on at ss_cold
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
Cwire_g1  G1      VSSA 5f  $ wire estimate, dropped when drawn
Cwire_rst RST_CMP VSSA 5f  $ wire estimate, dropped when drawn
Cwire_cal CAL     VSSA 5f  $ wire estimate, dropped when drawn
Cwire_cmp CMP     VSSA 5f  $ wire estimate, dropped when drawn

.ends hantrim_cmp
