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

Each attempt changed only hantrim_cmp. Attempts 1 and 2 add a MIM capacitor from G1 to VDDA inside the comparator, so that G1 floats at 10 MHz during the reset and the release takes no ripple step. The decisions in the table below come from the scratch probe of Section 2 at ss_cold, -1 and +1 step at each ripple phase.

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

## 5. Status

The comparator is left as it was. A comparator that resets in one 125 ns clock cannot at the same time let G1 float at 10 MHz, and it can only reject the first stage's ripple charge by averaging it over its window, which 2.5 periods do not do. The repair belongs where the charge is made: the ripple on D2 (cascode bias referred to VSSA, and the D2-side junctions referred to VDDA) or the mirror's asymmetry at 10 MHz. cmp_plus_1lsb_ripple and cmp_minus_1lsb_ripple stay pending at ss_cold with the figures of Section 1. The crossing corners were not rerun on this bench.
