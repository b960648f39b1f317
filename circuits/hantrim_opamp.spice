* ---------------------------------------------------------------------------
* hantrim_opamp.spice  Two-stage Miller op-amp with offset trim
* ---------------------------------------------------------------------------

.subckt hantrim_opamp VDDA VSSA TAIL D1 D2 INP INN TAPP TAPN VCMP VCMN VBG G1 G2
+ VBN VBC IDAC CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 FADE ENB

* ------------------------------------------------------------ input switches
* Four identical lvt PMOS. Standard-Vt devices are nearly off at ss_cold
* with the taps near 1.04 V, so lvt is used on both inputs alike. Each
* calibration switch has its own VCM feed, joined in hantrim_core, so a
* testbench can place an input offset at the pair.
XSWP  INP CAL  TAPP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, overdrive about 0.3 V at ss_cold; L 0.5 for leakage
XSWN  INN CAL  TAPN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, overdrive about 0.3 V at ss_cold; L 0.5 for leakage
XSCP  INP CALB VCMP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, overdrive about 0.3 V at ss_cold; L 0.5 for leakage
XSCN  INN CALB VCMN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, overdrive about 0.3 V at ss_cold; L 0.5 for leakage

* ------------------------------------------------------------ first stage
* Tail, two bias units (about 1 uA a side)
XMT1 TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 1 uA each
XMT2 TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 1 uA each

XPAIR INP INN D1 D2 TAIL VSSA hantrim_pair

* Cascode gate filter, 100 kOhm and 1 pF
* D2 is the Miller return and follows the cascode gate. VBC carries supply
* ripple from its bias leg, so Cc pumped it into G1 and cost about 10 dB of
* PSRR at 1 MHz. A slower filter lags VBC at start-up and starves the
* mirror while the first stage pulls G2 back from the overshoot.
XRCF VBC  VBCF VSSA sky130_fd_pr__res_high_po w=1 l=300  $ one 98 kOhm segment, 0.1 us with 1 pF, short against the wake
XCCF VBCF VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 22 x 22 um MIM, 1 pF to ground

* Cascodes on both drains keep the pair's drains symmetric
XMC1 DM  VBCF D1 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 4 keeps Vgs near 0.5 V, D1 and D2 near 0.75 V
XMC2 G1  VBCF D2 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 4 keeps Vgs near 0.5 V, D1 and D2 near 0.75 V

* Mirror load, 4 x 100 um2 a side for the offset budget
XML1 DM DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget
XML2 DM DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget
XML3 DM DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget
XML4 DM DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget
XML5 G1 DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget
XML6 G1 DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget
XML7 G1 DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget
XML8 G1 DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit, four a side for the offset budget

* ------------------------------------------------------------ trim DAC
XTRIM VDDA VSSA IDAC VBN D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 hantrim_dac  $ binary trim DAC, cascoded cells

* ------------------------------------------------------------ second stage
* MP_OUT, 8 units of W/L = 2 for about 7.5 uA at Vsg near 0.55 V
* Each unit has its own standard-Vt header, opened by EN low. The eight lvt
* units at zero gate drive leaked 57 nA of the power-down current at ff_hot.
* The copies in hantrim_bias carry the same header unit at the same current,
* so the mirror ratios keep their drop.
XHO1 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO1 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V
XHO2 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO2 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V
XHO3 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO3 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V
XHO4 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO4 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V
XHO5 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO5 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V
XHO6 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO6 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V
XHO7 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO7 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V
XHO8 VDDO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ header unit, about 2 mV at 0.9 uA at ss_cold
XMO8 VBG G2 VDDO VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2, about 0.9 uA a unit at Vsg 0.55 V

* Miller capacitor into the cascode source, about 1.5 pF (1 pF left 38
* degrees at ff_hot with 10 pF on VREF)
* Returning Cc to D2 rather than G2 keeps G2 referred to VDDA for PSRR.
XCC  VBG CCB sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 27 x 27 um MIM, 1.5 pF
XSMN CCB CALB D2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, Ron well below 1/(2 pi fc Cc)
XSMP CCB CAL  D2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, Ron well below 1/(2 pi fc Cc)

* G1 to G2, open during calibration
XSGN G2 CALB G1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, keeps charge on G2 low
XSGP G2 CAL  G1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, keeps charge on G2 low

* Dummies on the G2 side take back the channel charge that the switch
* leaves on G2 when CAL rises. Without them G2 stepped 0.84 mV at ff_hot
* (0.21 mV at tt, -0.19 mV at ss_cold) and VREF sagged 5 mV during the
* search. Each dummy follows its own switch, so the pair cancels both when
* G2 sits near VDDA (pfet charge) and when it sits low (nfet charge).
XDGP G2 CALB G2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ half of XSGP, the charge it leaves on G2
XDGN G2 CAL  G2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ half of XSGN, the charge it leaves on G2

* Hold capacitor, 2 pF to VDDA, keeps MP_OUT running while G1 is away.
* It also sets the dominant pole at G2; 0.5 pF left the loop unstable
* with 10 pF on VREF. Directly on G2 it left 7.4 dB of gain margin at
* ff_hot, from the slow mirror and the bias copies of G2, and the loop rang
* near 350 kHz for about 8 us after the start-up peak, so CAL held G2 in
* mid-swing. The series resistor puts a zero near 0.8 MHz, above the
* crossover. A second 2 pF unit gave more margin but slowed the start-up,
* and SUPOK then rose at 1.35 V in the detect bench at tt.
XCH  VDDA G2H sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 32 x 32 um MIM, 2 pF
XRCH G2H  G2  VDDA sky130_fd_pr__res_high_po w=1 l=300  $ one 98 kOhm segment, 11 dB of gain margin at ff_hot; body on VDDA keeps G2 referred to VDDA

* Hold bypass
* While the start-up floor fades, XSCH shorts XRCH, so G2 is handed over
* to 2.5 pF and not to its gate capacitance alone. Behind the resistor, 2.7
* uA of tail current could move G2 by 265 mV in 100 ns at the release. FADE
* is the floor's fade ramp from hantrim_startup, so the switch opens with
* the floor, before CAL, and the loop settles with its zero again.
XSCH G2H  FADE G2  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt like the tie; about 10 kOhm against 98 kOhm

* ------------------------------------------------------------ control
XICAL CAL CALB VDDA VSSA hantrim_inv  $ CAL complement

* Wire loads
* G1 is routed over an n-well tied to VDDA (layout rule, see hantrim_cmp)
Cwire_g1  G1  VDDA 10f  $ estimate over VDDA well, dropped when drawn
Cwire_g2  G2  VSSA 20f  $ estimate, dropped when drawn
Cwire_inp INP VSSA 10f  $ estimate, dropped when drawn
Cwire_inn INN VSSA 10f  $ estimate, dropped when drawn

.ends hantrim_opamp

* ---------------------------------------------------------------- trim DAC
.subckt hantrim_dac VDDA VSSA IDAC VBN D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* Each cell of 2^k units goes to the output leg (D2) when its bit is set,
* else to VSSA. The half-scale current on D1 is fixed, so the slow mirror
* diode node never moves with the code. Every cell has its own cascode, so
* the units' drains stay put and the code changes only a small drain at
* D1 and D2.
XDAC0 VDDA IDAC CELL0 hantrim_dac_x1  $ binary cell of DAC units
XDAC1 VDDA IDAC CELL1 hantrim_dac_x2  $ binary cell of DAC units
XDAC2 VDDA IDAC CELL2 hantrim_dac_x4  $ binary cell of DAC units
XDAC3 VDDA IDAC CELL3 hantrim_dac_x8  $ binary cell of DAC units
XDAC4 VDDA IDAC CELL4 hantrim_dac_x16  $ binary cell of DAC units
XDAC5 VDDA IDAC CELL5 hantrim_dac_x32  $ binary cell of DAC units
XDACH VDDA IDAC CELLH hantrim_dac_x32  $ binary cell of DAC units
XCSH  D1 VCAS CELLH VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ cell cascode, small drain on D1

XST0 CELL0 VCAS TRIM0 TRIMB0 D2 VDDA VSSA hantrim_dac_steer  $ cascode and steering pair
XST1 CELL1 VCAS TRIM1 TRIMB1 D2 VDDA VSSA hantrim_dac_steer  $ cascode and steering pair
XST2 CELL2 VCAS TRIM2 TRIMB2 D2 VDDA VSSA hantrim_dac_steer  $ cascode and steering pair
XST3 CELL3 VCAS TRIM3 TRIMB3 D2 VDDA VSSA hantrim_dac_steer  $ cascode and steering pair
XST4 CELL4 VCAS TRIM4 TRIMB4 D2 VDDA VSSA hantrim_dac_steer  $ cascode and steering pair
XST5 CELL5 VCAS TRIM5 TRIMB5 D2 VDDA VSSA hantrim_dac_steer  $ cascode and steering pair

XIT0 TRIM0 TRIMB0 VDDA VSSA hantrim_inv  $ bit complement
XIT1 TRIM1 TRIMB1 VDDA VSSA hantrim_inv  $ bit complement
XIT2 TRIM2 TRIMB2 VDDA VSSA hantrim_inv  $ bit complement
XIT3 TRIM3 TRIMB3 VDDA VSSA hantrim_inv  $ bit complement
XIT4 TRIM4 TRIMB4 VDDA VSSA hantrim_inv  $ bit complement
XIT5 TRIM5 TRIMB5 VDDA VSSA hantrim_inv  $ bit complement

* Cascode gate, a follower about 0.35 V under IDAC on a VBN sink of 50 nA
XCF   VDDA IDAC VCAS VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ follower, small gate on IDAC
XCFS1 VCAS VBN cfs1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA
XCFS2 cfs1 VBN cfs2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA
XCFS3 cfs2 VBN cfs3 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA
XCFS4 cfs3 VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series, about 50 nA
.ends hantrim_dac

* ---------------------------------------------------------------- DAC parts
* One unit, about 2 nA, set by the DAC reference in hantrim_bias
.subckt hantrim_dac_x1 VDDA IDAC OUT
XMU OUT IDAC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 3.4 um2, about 2 nA in weak inversion; short for a fast IDAC
.ends hantrim_dac_x1

.subckt hantrim_dac_x2 VDDA IDAC OUT
XU1 VDDA IDAC OUT hantrim_dac_x1
XU2 VDDA IDAC OUT hantrim_dac_x1
.ends hantrim_dac_x2

.subckt hantrim_dac_x4 VDDA IDAC OUT
XU1 VDDA IDAC OUT hantrim_dac_x2
XU2 VDDA IDAC OUT hantrim_dac_x2
.ends hantrim_dac_x4

.subckt hantrim_dac_x8 VDDA IDAC OUT
XU1 VDDA IDAC OUT hantrim_dac_x4
XU2 VDDA IDAC OUT hantrim_dac_x4
.ends hantrim_dac_x8

.subckt hantrim_dac_x16 VDDA IDAC OUT
XU1 VDDA IDAC OUT hantrim_dac_x8
XU2 VDDA IDAC OUT hantrim_dac_x8
.ends hantrim_dac_x16

.subckt hantrim_dac_x32 VDDA IDAC OUT
XU1 VDDA IDAC OUT hantrim_dac_x16
XU2 VDDA IDAC OUT hantrim_dac_x16
.ends hantrim_dac_x32

* Cascode and steering pair: bit high sends the cell to OUT, low to VSSA
.subckt hantrim_dac_steer CELL VCAS BIT BITB OUT VDDA VSSA
XMC CELL VCAS CN   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum cascode, small drain at CN
XMS CN   BITB OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt, on at ss_cold with the cell near 0.75 V
XMD CN   BIT  VSSA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matched to XMS
.ends hantrim_dac_steer

* Logic inverter
.subckt hantrim_inv A Y VDDA VSSA
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2:1 for balanced edges, L 0.5 for leakage hot
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width, L 0.5 for leakage hot
.ends hantrim_inv
