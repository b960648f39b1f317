# Hantrim drawn leaves

## 1. Leaves

The three core leaves are drawn by Magic Tcl scripts in layout/ from the kit's device generators, and `make layout` writes build/layout/CELL.gds. Every bench of signoff/hantrim.toml simulates these leaves as extracted, and each leaf has its own configuration of kind analog. The leaves are listed below.

| Leaf | Script | Devices | Size |
|------|--------|---------|------|
| hantrim_pair | layout/hantrim_pair.tcl | 10 nfet_01v8_lvt, W = 10 um, L = 10 um, in a row, order D ABBA BAAB D | 114.7 x 20.4 um |
| hantrim_pnp | layout/hantrim_pnp.tcl | 100 pnp_05v5_W3p40L3p40 at a 6.44 um pitch, Q1 as the centre 2x2, Q2 the rest of the 6x6 block, padding on E1 in the next rim and at the outer corners | 69.3 x 68.2 um |
| hantrim_res | layout/hantrim_res.tcl | 594 res_high_po units, W = 2.85 um, L = 25 um, in one row inside one guard ring | 1979.1 x 40.0 um |

## 2. Matching and routing

The pair's gates leave upward to the INN and INP buses and its sources and drains downward to TAIL, D1 and D2, so no wire crosses a channel. The end dummies have source and drain on TAIL and the gate on their guard ring.

In the pnp array, base and collector of Q1, Q2 and the dummies are strapped in li to the collector taps, which abut into one substrate tie. Each row's E1 track runs on metal2 from the E1 trunk on the left to its last E1 unit, and its E2 track from its first Q2 unit to the E2 trunk on the right. Both trunks span the full height of the array, so they have the same length.

The resistor row holds, from the left, two dummies, the divider (Rtop next to VBG, then Rbot), two dummies, the 204 core slots and two dummies. The core is interleaved by groups of four slots, with branch A (Ra1, Rb1) at the ends and branch B (Ra2, Rb2, R3) in the middle of each group. A slot of Ra or R3 holds one unit. Each Rb is two parallel strings of 67 units, and a slot of Rb holds one stage of both strings as two units side by side, so the 67 stages of Rb1 and of Rb2 are interleaved in the same way as Ra1 and Ra2. A link that spans a group takes the outer levels and the other the inner, so both branches get the same wiring. Between two Rb stages the strings cross over in nested pairs (left unit to right unit on the outer level of the pair, right to left on the inner), so each string stays separate and both strings get the same wiring. Where a single unit meets a stage (TAPP, TAPN and Y), one link joins all three terminals. The last groups hold the last stages of each Rb, R3 and six dummies in the slots where branch A has ended. TAPP and TAPN rise on metal2 at 0.8 um either side of one axis, and each crosses the other's link once. X, Y and Z leave from the inner level by metal2 routes of the same length. With an odd number of Rb stages their free ends face the bottom of the row, so they leave downward to the pin row below (doc/failures/res-odd-stage-exits.md).

## 3. Sign-off figures

Each figure below is from `signoff run signoff/CELL.toml` on the extracted leaf, tt corner, 30 fixed-seed mismatch samples. The hantrim_pair row comes from the worktree of the commit that added this file, and the hantrim_pnp and hantrim_res rows from commit c6d33d0, the first with the 4:32 pnp array and Ra at 29 units.

| Leaf | Row | Figure | Limit | Result |
|------|-----|--------|-------|--------|
| hantrim_pair | pair_offset_sigma | 0.289 mV | at most 0.35 mV | met |
| hantrim_pnp | pnp_ratio_sigma | 0.053 % | at most 0.13 % | met |
| hantrim_res | divider_ratio_sigma | 0.0027 % | at most 0.1 % | met |
| hantrim_res | rb_ratio_sigma | 0.028 % | at most 0.06 % | met |

Every leaf is clean in the KLayout deck and in Magic's full rules, and matches its schematic in LVS. The planted fault pair_gate_on_inp (tests/faults/pair_gate_on_inp.patch) moves one INN gate to the INP bus and is caught by LVS. The kit draws its mismatch per unit and extraction adds only capacitance, so both mismatch rows were met by area. Q1 became four units against 32 (doc/failures/pnp-ratio-mismatch.md), and each Rb two parallel strings of 66 units, now 67 to centre the tc curve (doc/failures/res-branch-mismatch.md).

## 4. Pictures

The pictures are written by `make layout-plots` (doc/plots/plot_layout.py with KLayout) from the GDS that `make layout` built on the same worktree. The pair is shown whole below.

![hantrim_pair](plots/layout_pair.png)

The pnp array is shown whole below.

![hantrim_pnp](plots/layout_pnp.png)

The resistor row is too long to show whole, so the picture below gives the core from x = 1011 to 1081 um, with the TAPN and TAPP exits and the first paired Rb stages on the right.

![hantrim_res around the taps](plots/layout_res.png)
