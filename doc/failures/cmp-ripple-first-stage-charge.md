# Comparator decisions under ripple follow the first stage's ripple charge

## 1. Failure

With the cmp bench driving hantrim_cmp through the real first stage, the comparator decides both steps correctly on a quiet supply at every corner, and under 150 mV at 10 MHz on VDDA at tt and ff_hot. At ss_cold the ripple decides instead. `signoff sim signoff/hantrim.toml cmp --corner ss_cold` on commit 3798582 (schematic op-amp, bias, start-up and cmp, extracted core leaves) printed lsb_uv = 71.003, threshold_steps = -0.71875, cmp_p1 = 1, cmp_m1 = 0, cmp_p1_noisy = 0 and cmp_m1_noisy = 1, with i_cal_ua = 1.7095 and i_off_na = 0.038667. By ripple phase, -1 step is read high at phases 0 and 270 and +1 step is read low at phase 180.

## 2. Mechanism

The probes below copy the deck and netlist that signoff wrote for that run into a scratch folder, keep the bench's sources, timing and sample point, and record the nodes of the third bit (reset released at 3.226 us, sample at 3.475 us). Ripple fractions are the 10 MHz component of each node, referred to VDDA for the VDDA-referred nodes, as a share of the ripple on VDDA, in phase with it unless marked.

On a quiet supply G1 moves by +7.7, +3.1 and -2.5 mV over the window for inputs of +1, 0 and -1 step, so one step is about 5 mV at the sample, or about 0.7 fC of charge on G1. The replica turns this into 400 to 500 mV at D.

The table below gives the ripple at the nodes that were suspected of carrying it, ss_cold, bench circuit.

| Node | During reset | During integration |
|------|--------------|--------------------|
| G1 - VDDA | 2 to 4 % in phase, 7 to 8 % in quadrature | 9 to 15 % |
| D2 (cascode source) | 11 to 16 % | 10 to 13 % |
| VBC | 7 to 9 % | 7 to 8 % |
| DM - VDDA (mirror diode) | 0.3 % | 0.3 % |
| TAIL | 1.3 % | 1.2 % |
| VBNC | 0.1 % | 0.1 to 1.1 % |
| RS - VDDA (replica source) | under 1 % | under 1 % |
| D - VDDA | 4 % | 110 to 250 %, mostly in quadrature |

The ripple reaches the decision as charge that the first stage pushes into G1, not through the comparator's own bias or switches. VBNC, the replica's source and the mirror diode are all quiet, while G1 falls behind VDDA by 14 to 22 mV during the integration. Adding 1 pF from G1 to VDDA (attempt 2) cut that to 1 %, so the source is a charge of about 2 fC peak, three times the charge of one step. It enters through the cascode XMC2 from D2, whose ripple the output leg passes to G1 at once, while the same charge on the D1 side goes into the mirror diode, which carries about 4.6 pF of gate and does not follow at 10 MHz, so it is never mirrored back.

The reset releases G1 with whatever ripple charge it holds at that instant. After the release G1 integrates the input and the ripple charge from that starting value, so the starting charge acts as an offset for the whole bit, and it changes sign with the ripple phase at the release. The window is 2.5 ripple periods, so the ripple does not average out over it either. The replica's diode loop (about 30 uS into about 0.14 pF at G1) holds G1 only partly during the reset, which leaves the quadrature part in the table above. At tt and ff_hot the step's charge is larger and the same mechanism stays under one step.

A probe with 10 pF from VBC to VSSA added at the bench's top level (not a design change) brought VBC to 0.1 %, D2 to 6 to 9 % and G1 to 7 to 11 % during the integration. The decisions were still wrong at phases 0 (-1 step read high) and 180 (+1 step read low), so the cascode bias is only part of the ripple on D2. The rest, from the pair's common-mode current and the junctions referred to VDDA on D2, was not separated in this work.

## 3. Attempts

Attempts 1 and 2 changed only hantrim_cmp, and attempt 3 is described in Section 5. Attempts 1 and 2 add a MIM capacitor from G1 to VDDA inside the comparator, so that G1 floats at 10 MHz during the reset and the release takes no ripple step. The decisions in the table below come from the scratch probe of Section 2 at ss_cold, -1 and +1 step at each ripple phase.

| Attempt | Change | Quiet -1, +1 | Phase 0 | Phase 90 | Phase 180 | Phase 270 |
|---------|--------|--------------|---------|----------|-----------|-----------|
| circuit of 3798582 | none | 0, 1 | 1 at 0 steps | 0 at 0 steps | 0 at 0 steps | 1 at 0 steps |
| 1 | 0.5 pF from G1 to VDDA | 0, 1 | 0, 0 | 0, 0 | 1, 1 | 1, 1 |
| 2 | 1 pF from G1 to VDDA | 0, 1 | 0, 0 | 0, 0 | 1, 1 | 1, 1 |

Both made the ripple case worse, because they remove the release step but shrink the input signal in the same ratio as the ripple on G1. With 1 pF the two steps move G1 by only 0.7 mV apart over the window, while D and X, which divide their ripple between the VDDA-referred replica junctions and the VSSA-referred sink junctions, still carry 50 mV at the sample instant. That ripple then sets the decision at every phase. The same capacitor would also load G2 in normal operation through the G1 to G2 switch.

The figures of the bench for both attempts, run with the change in the worktree and not committed, are in Section 4.

## 4. Bench figures

The table below gives the bench's figures at ss_cold (`signoff sim signoff/hantrim.toml cmp --corner ss_cold`, schematic op-amp, bias, start-up and cmp, extracted core leaves).

| Circuit | threshold_steps | cmp_m1_after_p16 | cmp_p1_after_m16 | cmp_p1_noisy | cmp_m1_noisy | i_cal_ua | i_off_na |
|---------|-----------------|------------------|------------------|--------------|--------------|----------|----------|
| 3798582   | -0.71875 | 0 | 1 | 0 | 1 | 1.7095 | 0.038667 |
| attempt 1 | -0.28125 | 1 | 0 | 0 | 1 | 1.7318 | 0.039186 |
| attempt 2 | +0.15625 | 1 | 0 | 0 | 1 | 1.7296 | 0.04305  |

Both attempts also lose the decisions after two bits at a code 16 steps away, because the larger capacitance on G1 slows the replica's reset loop and the previous excursion is no longer removed within one clock.

## 5. Attempt 3: filtered tail gate

### 5.1 Ripple current into G1

Attempt 3 looked for the source of the charge with an AC probe of the bench circuit at code 32, with CAL and RST_CMP high and no input offset. G2 is held at its closed-loop level at DC only, and G1 is tied to VDDA at AC only, so the current in that tie is the ripple current that the first stage and G1's own load put into a G1 that follows VDDA exactly. The probe ran on scratch copies of the netlists that signoff wrote for the cmp runs on b7c4dba (schematic op-amp, bias, start-up and cmp, leaves extracted), with 150 mV at 10 MHz on VDDA. A current of I at 10 MHz leaves up to 2I/ω of charge on G1 over the 2.5-period window, so with 0.7 fC a step (Section 2) 18 nA is worth about 0.8 step and 47 nA about 2 steps.

The table below gives that current at each corner, as magnitude and, in parentheses, the parts in phase and in quadrature with the VDDA ripple, signed as the probe gave them, in nA. Every case except the first holds a node with a probe-only element.

| Probe case | ss_cold | tt | ff_hot |
|------------|---------|----|--------|
| circuit of b7c4dba | 67.6 (-62.3, +26.4) | 56.5 (-55.8, -9.2) | 48.6 (-46.1, -15.2) |
| tail gate held at AC ground | 45.0 (-27.9, +35.3) | 22.8 (-22.7, +2.3) | 15.6 (-15.3, -2.9) |
| G2 held to VDDA at AC | 45.7 (-29.8, +34.7) | 25.6 (-25.5, +1.2) | 19.2 (-18.8, -4.0) |
| tail gate, VBCF, VCM and G2 held | 49.3 (-27.8, +40.7) | 25.0 (-23.6, +8.1) | 17.6 (-17.5, +0.9) |
| 200 kOhm and 1 pF on the tail gate | 47.4 (-30.0, +36.6) | 25.1 (-24.9, +3.3) | 17.6 (-17.5, -2.2) |

The largest part on b7c4dba is in phase and comes from the tail. G2 moves by 8.6 to 10.8 mV against VDDA at 10 MHz, because its hold capacitor sits behind 98 kOhm, and the VBN leg copies G2, so VBN carries 3.7 to 4.4 mV. The tail turns this into common-mode current, which the D2 side passes to G1 and the D1 side loses in the mirror diode. The DAC's capacitance to VDDA (drain junctions, and overlap to IDAC) puts 56 to 61 nA into D1 (half-scale cell) and 72 to 76 nA into D2 (cell 5 and the steering switches) in quadrature at tt and ss_cold. G1's own load to VSSA works against the D2 part, so the quadrature sum that reaches G1 is only -15 to +26 nA. With every bias node held, 15 to 28 nA in phase remains. With the tail filtered, 14 to 17 nA in phase flows in the drain of the output cascode XMC2 at tt and ss_cold, and the rest was not located. Lowering the cascode gate by 50 to 150 mV in the probe, with the tail filtered, raised the current at every corner, except at ss_cold with 50 mV, where it fell from 48 to 41 nA.

### 5.2 Change and figures

The change filtered the gate of the op-amp's tail (XMT1, XMT2) with two 98 kOhm res_high_po segments and a 1 pF MIM capacitor to VSSA, a pole near 0.8 MHz. The table below gives the cmp bench (`signoff sim signoff/hantrim.toml cmp --corner CORNER`, leaves extracted) on b7c4dba and with the change in the working tree ahead of b7c4dba.

| Circuit | Corner | threshold_steps | balance_uv | cmp_p1_noisy | cmp_m1_noisy | cmp_m1_after_p16 | cmp_p1_after_m16 | i_cal_ua | Misread under ripple |
|---------|--------|-----------------|------------|--------------|--------------|------------------|------------------|----------|----------------------|
| b7c4dba   | ss_cold | +0.46875 | -88.595 | 0 | 0 | 0 | 1 | 1.7207 | +1 step at phase 180 |
| attempt 3 | ss_cold | -0.71875 | -6.5377 | 0 | 1 | 0 | 1 | 1.707  | -1 step at 0 and 270, +1 step at 180 |
| b7c4dba   | tt      | -0.46875 | -11.763 | 1 | 1 | 0 | 1 | 2.2458 | -1 step at 90 and 180 |
| attempt 3 | tt      | -0.40625 | -11.763 | 1 | 1 | 0 | 1 | 2.2464 | -1 step at 180 |
| b7c4dba   | ff_hot  | -0.96875 | -41.346 | 1 | 1 | 1 | 1 | 3.0245 | -1 step at 0, 90 and 180 |
| attempt 3 | ff_hot  | -0.84375 | -41.346 | 1 | 1 | 1 | 1 | 3.0248 | -1 step at 90 and 180 |

The filter carries no DC current, yet balance_uv at ss_cold moved by 82 uV, which was not investigated further. cmp_m1_after_p16 is 1 at ff_hot on b7c4dba as well.

The other benches that the op-amp bears on were run with the change in the working tree ahead of b7c4dba, leaves extracted, at the corners in the table below. The reference column gives the CI run of ca15085 (tt, ss_cold, ff_hot), whose circuits equal those of b7c4dba, for stb, psrr and offset, and the same bench on b7c4dba at tt for wake and trim.

| Bench | Figure | ss_cold | tt | ff_hot | Reference |
|-------|--------|---------|----|--------|-----------|
| stb | pm_deg, 1 pF and 10 pF | 71.74, 71.76 | 67.39, 67.21 | 60.79, 58.16 | 68.9 and 70.2, 72.8 and 73.4, 62.8 and 63.7 |
| psrr | psrr_db | 35.96 | 38.63 | 35.47 | 37.5, 35.2, 34.2 |
| offset | trim_range_mv | 4.6854 | 4.7779 | 4.9326 | 4.78, 4.68, 4.93 |
| offset | lsb_uv | 74.372 | 75.841 | 78.295 | 75.8, 74.3, 78.3 |
| wake | vref_v, wake_us, trim_code | | 1.2001 V, 17.668 us, 32 | | 1.2021 V, 17.326 us, 31 |
| trim, `--samples 0` | vref_v, trim_code | | 1.2022 V, 31 | | 1.2021 V, 31 |

With the change the wake bench also gave valid_us = 19.977, idd_ua = 18.478 and vref_peak_v = 1.206 (19.852, 18.53 and 1.2067 on b7c4dba). With `--samples 0` the trim bench judges no row, because all of its rows take samples.

The filter removed the in-phase tail current, as the probe predicted, and each of tt and ff_hot lost one misread phase. It met neither row at any corner. At ss_cold the decisions got worse although the probe current fell from 67.6 to 47.4 nA, because the quiet threshold moved from +0.47 to -0.72 step, which leaves -1 step only 0.28 step of margin, and because the current that remains there is mostly in quadrature. It also cost up to 5.5 degrees of phase margin at ff_hot with 10 pF. The change was therefore not kept, and hantrim_opamp is as on b7c4dba.

## 6. Status

The comparator and the first stage are left as on b7c4dba. A comparator that resets in one 125 ns clock cannot at the same time let G1 float at 10 MHz, and it can only reject the first stage's ripple charge by averaging it over its window, which 2.5 periods do not do. In the CI run of ca15085 (leaves extracted) +1 step was read low at phase 180 at ss_cold, and -1 step read high at phases 90 and 180 at tt and 0, 90 and 180 at ff_hot, with quiet thresholds of -0.47, +0.47 and -0.97 step at tt, ss_cold and ff_hot. The probe of Section 5 shows that no single node carries the charge. The ripple current into G1 is the sum of the tail's common-mode current, the DAC's current through its capacitance to VDDA, G1's own load to VSSA and an in-phase rest in the output cascode, of similar size and with a balance that changes with the corner. Removing the largest part still leaves 18 to 47 nA, about one to two steps over the window. A repair must bring this current under a few nA at every corner and, at ff_hot, also move the quiet threshold away from -1 step, where a margin of 0.03 to 0.16 step leaves no room for any ripple. A first stage whose two sides return their common-mode current to G1 alike at 10 MHz would address the DAC, tail and cascode parts together, since each of them enters both sides of the stage, but not G1's own load. A hold for G2 that follows VDDA at 10 MHz removes only the bias part (Section 5.1). cmp_plus_1lsb_ripple and cmp_minus_1lsb_ripple stay pending. The crossing corners were not rerun on this bench.

## 7. Attempts 4 and 5: a read weighted by the mirror's diode node

### 7.1 Ripple at DM and G1

The repair proposed in Section 6 reads the first stage between the mirror's diode node DM and G1, so that ripple entering both sides of the stage cancels. Before a circuit was drawn, the scratch probe of Section 2 recorded G1 and DM over the third bit's window (reset released at 3.226 us, sample at 3.475 us) on the netlists that signoff wrote for the cmp runs on f98c3f9 (schematic op-amp, bias, start-up and cmp, leaves extracted), with 150 mV at 10 MHz on VDDA and zero input step. The table below gives the change of each node against VDDA over the window, in mV.

| Corner  | Case            | G1     | DM     | G1 / DM |
|---------|-----------------|--------|--------|---------|
| ss_cold | quiet, +1 step  | +6.87  | +0.004 |         |
| ss_cold | quiet, -1 step  | -3.90  | -0.029 |         |
| ss_cold | phase 0         | +16.73 | +0.368 | 45      |
| ss_cold | phase 90        | +20.19 | +0.568 | 36      |
| ss_cold | phase 180       | -22.49 | -0.365 | 62      |
| ss_cold | phase 270       | -17.26 | -0.537 | 32      |
| tt      | quiet, +1 step  | -3.93  | +0.006 |         |
| tt      | quiet, -1 step  | -15.19 | -0.014 |         |
| tt      | phase 0         | -29.60 | -0.495 | 60      |
| tt      | phase 90        | +4.59  | +0.415 | 11      |
| tt      | phase 180       | +12.96 | +0.546 | 24      |
| tt      | phase 270       | -21.59 | -0.358 | 60      |

DM follows the ripple in the same direction as G1 but 11 to 62 times less, because the D1 side's ripple charge lands on the mirror's gates (800 um2 of lvt PMOS gate, about 2 pF in effect), while the D2 side's lands on about 53 fF at G1. A least-squares fit of the G1 waveform against the DM waveform and a ramp gives weights of 35 to 39 at ss_cold and 29 to 35 at tt, and it leaves 0.6 to 2.8 mV rms of the 8 to 10 mV on G1. A read of G1 against DM with equal weight, which a differential pair with balanced loading gives, changes the decision by 2 to 9 % of the ripple and cannot repair it. The read must weight DM by about 37, with a bandwidth well above 10 MHz, which is the same as returning the charge C_DM times the change of DM to G1 (about 34 nA peak at 10 MHz from 0.3 mV on DM).

### 7.2 Attempts

Attempts 4 and 5 bound what such a weighted read can give, before any circuit for it is drawn. The probe adds an ideal element at the bench's top level that puts the charge -C (V(DM) - V(VDDA)) into G1, with C = 2.0 pF (the weight of Section 7.1 times G1's capacitance at ss_cold). It is a probe element, not a circuit. Attempt 5 adds the tail gate filter of attempt 3 (two 98 kOhm res_high_po segments and 1 pF of MIM) in a probe copy of hantrim_opamp, as a stand-in for a tail bias free of ripple. Each case places plus or minus one step about the balance and step of the bench on 7d9e740 (Section 7.3), with 150 mV at 10 MHz on VDDA. The table below gives the decision for +1 and -1 step at each ripple phase, with the wrong ones marked.

| Circuit | Corner | Phase 0 | Phase 90 | Phase 180 | Phase 270 |
|---------|--------|---------|----------|-----------|-----------|
| f98c3f9, bench on 7d9e740 | ss_cold | 1, 1 (-1 wrong) | 1, 1 (-1 wrong) | 0, 0 (+1 wrong) | 1, 1 (-1 wrong) |
| attempt 4 | ss_cold | 1, 1 (-1 wrong) | 1, 0 | 0, 0 (+1 wrong) | 1, 1 (-1 wrong) |
| attempt 5 | ss_cold | 1, 1 (-1 wrong) | 1, 0 | 0, 0 (+1 wrong) | 1, 1 (-1 wrong) |
| f98c3f9, bench on 7d9e740 | tt | 1, 0 | 1, 1 (-1 wrong) | 1, 1 (-1 wrong) | 1, 0 |
| attempt 4 | tt | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| attempt 5 | tt | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| f98c3f9, bench on 7d9e740 | ff_hot | 1, 1 (-1 wrong) | 1, 1 (-1 wrong) | 1, 1 (-1 wrong) | 1, 0 |
| attempt 4 | ff_hot | 1, 0 | 1, 1 (-1 wrong) | 1, 1 (-1 wrong) | 1, 0 |
| attempt 5 | ff_hot | 1, 0 | 1, 0 | 1, 0 | 1, 0 |

The weighted read meets both rows at tt and removes one misread phase at each of ss_cold and ff_hot, but it leaves the quiet threshold where it was, at -0.66 step at ss_cold and -0.97 step at ff_hot (Section 7.3). With -1 step that close to the threshold, the residue of 0.6 to 2.8 mV rms that DM does not explain (the DAC's unequal capacitance on D1 and D2, G1's own load and the output cascode, Section 5.1) still decides. With the tail's ripple removed as well (attempt 5), both rows are met at tt and ff_hot, and ss_cold still reads -1 step high at phases 0 and 270 and +1 step low at 180. The probes ran in ngspice on scratch decks built from the netlist that signoff wrote for the cmp run on f98c3f9 (schematic op-amp, bias, start-up and cmp, leaves extracted), each case with the bench's sources, timing and sample point.

A real reader was not drawn. It has to deliver about 34 nA at 10 MHz from 0.3 mV on DM into G1 without any DC current, since 1 nA of DC into G1 is a third of a step, and its weight must follow C_DM over G1's capacitance, which move with the mirror's inversion level and the replica's Miller capacitance. A reader by transconductance needs 37 times the transconductance that reads G1, about 1.1 mS beside today's replica (30 uS), which takes tens of uA in weak inversion, or a replica scaled down by the same factor, which slows the reset.

### 7.3 Bench balance and threshold

The bench places its steps about the closed loop's TAPN - TAPP at code 32. At ss_cold op reached it only through its transient fallback and returned -78.4 uV (run of the earlier bench on f98c3f9), while the same circuit converged by gmin stepping to -6.34 uV, which a 10 us transient with CAL low held to within 0.1 uV. The probe of Section 7.2 returned -189 uV with its extra element in the netlist. The bench on f98c3f9 therefore placed its steps about one step low at ss_cold, and the balances of -88.6 uV on b7c4dba and -6.54 uV with attempt 3 (Section 5.2) show the same scatter. The bench now lets the loop settle for 5 us from the operating point with CAL low, reads the balance over the last 0.5 us, and fails if it still moves by more than 2 uV over the last 1.5 us. The figures below come from `signoff sim signoff/hantrim.toml cmp --corner CORNER` on 7d9e740 (circuits of f98c3f9, schematic op-amp, bias, start-up and cmp, leaves extracted).

| Figure | ss_cold | tt | ff_hot |
|--------|---------|----|--------|
| lsb_uv | 74.510 | 75.818 | 78.295 |
| balance_uv | -6.694 | -11.763 | -41.346 |
| threshold_steps | -0.656 | -0.469 | -0.969 |
| cmp_p1, cmp_m1 | 1, 0 | 1, 0 | 1, 0 |
| cmp_m1_after_p16, cmp_p1_after_m16 | 0, 1 | 0, 1 | 1, 1 |
| cmp_p1_noisy, cmp_m1_noisy | 0, 1 | 1, 1 | 1, 1 |
| decision_ns | 46 | 47.5 | 66 |
| decision_lost_ns | | | 264 |
| i_cal_ua | 1.707 | 2.246 | 3.024 |
| i_off_na | 0.179 | 0.044 | 0.130 |

With the balance corrected, the quiet threshold at ss_cold lies 0.66 step below it instead of 0.34 step above, and under ripple -1 step is read high at phases 0, 90 and 270 and +1 step low at 180, so cmp_minus_1lsb_ripple is now missed at ss_cold too. At tt and ff_hot the balance did not move.

### 7.4 Decision time

decision_ns is the time after the reset's release from which both quiet one-step cases are read right through the sampling instant, 250 ns after the release, and decision_lost_ns the time at which a right decision turns wrong again before CAL falls. At ff_hot -1 step is read right from 13 ns to 264 ns after the release and high after it (probe of the same netlist), because G1 falls by about 21 mV over the window with no input, roughly 4 to 5 nA into G1. A sample 14 ns later than the FSM's would read -1 step high at ff_hot. The reset switch XMrs and the G1-to-G2 switches leak only 1 to 6 pA there. G1 leaves the reset about 50 mV below G2 (1.53 V against 1.58 V), so the first stage runs away from its closed-loop balance during CAL, which is a likely source that was not confirmed.

### 7.5 Status

cmp_plus_1lsb_ripple and cmp_minus_1lsb_ripple stay pending, and after the bench's correction cmp_minus_1lsb_ripple misses at every corner. hantrim_cmp and hantrim_opamp are as on f98c3f9, and no port was added. The probes show that a read of G1 weighted by DM, together with a tail bias free of ripple, meets both rows at tt and ff_hot, while a read against DM at equal weight does nothing. At ss_cold the quiet threshold of -0.66 step must also come to within about a quarter step of the balance. The drawn reader must return about 34 nA at 10 MHz into G1 with no DC current and a weight that tracks the mirror's gate capacitance over G1's, which this work did not reach.
