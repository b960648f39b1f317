* ----------------------------------------------------------------------------
* hantrim_cmp.spice  Calibration comparator, replica stage and inverter
* ----------------------------------------------------------------------------

.subckt hantrim_cmp VDDA VSSA G1 VBN RST_CMP CAL CMP

* ============================================================================
* Switch phases
* ============================================================================

XMcbp CALB CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcbn CALB CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica reset, RSTN = not (RST_CMP and CAL)
XMrna1 RSTN RST_CMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrna2 RSTN CAL     VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrna3 RSTN RST_CMP RNS  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrna4 RNS  CAL     VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMri1p RST1 RSTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMri1n RST1 RSTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero, AZ = RST1 delayed, or CAL low
XMrdp RD RST1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdn RD RST1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMaza1 AZ  RD  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaza2 AZ  CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaza3 AZ  RD  AZS  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaza4 AZS CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Replica stage
* ============================================================================

* quiet source for the replica
* G1 is held to VSSA by its own capacitance, so ripple on the replica's source
* would act as input signal. 30 kOhm drops about 30 mV at 1 uA.
XRrep1 VDDA VDDM VSSA sky130_fd_pr__res_high_po w=0.35 l=14.3
XRrep2 VDDM VDDR VSSA sky130_fd_pr__res_high_po w=0.35 l=14.3
XCrep1 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep2 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep3 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep4 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep5 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep6 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep7 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep8 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep9 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep10 VSSA VDDM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep11 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep12 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep13 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep14 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep15 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep16 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep17 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep18 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep19 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCrep20 VSSA VDDR VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* one MP_OUT unit, one VBN sink unit
XMhead RS  CALB VDDR VDDR sky130_fd_pr__pfet_01v8     w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep  D   G1   RS   VDDR sky130_fd_pr__pfet_01v8_lvt w=4 l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMclmp RS  G1   D    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsink D   VBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switch with half-size dummy on the G1 side
XMrs   G1 RSTN D  VDDR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrsd  G1 RST1 G1 VDDR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Auto-zeroed inverter
* ============================================================================

XRinv VDDA VDDI VSSA sky130_fd_pr__res_high_po w=0.35 l=150
XCinv VDDI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XCc D X sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XMinvh HI CALB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvp Y  X    HI   VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn Y  X    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMpark X CALB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMaz X AZ Y VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Output
* ============================================================================

* Z = not (Y and CAL)
XMna1 Z  Y   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMna2 Z  CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMna3 Z  Y   ZS   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMna4 ZS CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMop CMP Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon CMP Z VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwire_g1  G1  VSSA 5f  $ wire estimate, dropped when drawn
Cwire_cmp CMP VSSA 5f  $ wire estimate, dropped when drawn

.ends hantrim_cmp
