# DAC reference node settled too slowly after the start-up change

## Symptom

With the start-up floor in place, the wake bench at tt calibrated to code 0 and VREF drifted to 1.268 V. During the search IDAC was still near 1.65 V against about 1.33 V settled, so the DAC carried almost nothing and every decision went the same way.

## Cause

IDAC carries the gates of all 127 DAC units and of the reference diode, about 1.4 pF in effect, and it was pulled down by only 58 nA. It slewed at about 40 mV/us. In the first build the hard G2 pull-down had driven the bias legs to many times their current during start-up, which pulled IDAC down quickly but also let the DAC outgrow the tail. With G2 held near its working point, the slew showed.

## Fix

The reference current into the IDAC diode was raised four times, with four bias units in series on VBR instead of sixteen on VBN, and the diode was made 136 DAC units instead of 34, so the unit current is unchanged. By the gate count the slew is about 2.5 times faster (an estimate, not measured), and the wake bench at tt calibrates to code 29 as before.

## Wake by EN

The wake by EN had two faults of its own, measured in the enwake bench on the schematic at ed8ce3b (the merge with the comparator and op-amp filters). With EN low for 20 us, VREF settled at 1.1504 V at ss_cold, outside the function limits, and at tt IDAC was still 137 mV above its final value when CAL rose (code 32 against 31 in the wake bench).

The first fault was in the core-alive sense. In power-down A was held at VSSA, which reads as a live core, so DONE rose 1 us after EN, before the core had started, and VREF peaked near 1.49 V at tt. The floor was released at once and the search began 4.5 us after EN. The second was IDAC itself, which starts from VDDA and slews on its own sink.

A is now held at VDDA in power-down, so the wake by EN waits for the core like the wake from a supply ramp. A timer of 3 MOhm and 1 pF in hantrim_bias then lets two VBR units pull IDAC down for about 2 us after EN. The units are biased from VBR and not from VBN, because VBN is overdriven during the start-up while VBR is bounded by the conveyor.

The attempts are listed in the table below, each run in the enwake bench on the schematic, with the DAC reference error taken when CAL rises in the second wake.

| Attempt | Boost | IDAC error at CAL | VREF |
|---------|-------|-------------------|------|
| 1, commit 52db2da | two VBN units, 4 MOhm timer | -2.1 mV tt, -0.13 mV ss_cold, -8.3 mV ff_hot (EN low 2 us) | 1.2028, 1.2012, 1.1997 V |
| 2 | two VBR units, 4 MOhm timer | +0.05 mV ss_cold (20 us), -9.0 mV ff_hot (2 us) | 1.2012, 1.1998 V |
| 3, commit 3ebb81c | two VBR units, 3 MOhm timer, with the start-up of that commit | +3.6 mV ss_cold, -7.1 mV ff_hot (EN low 2 us), +34.6 mV ss_cold (20 us) | 1.2012, 1.1977, 1.2012 V |
| 4 | two VBR units, 4 MOhm timer, final start-up | +0.15 mV ss_cold (20 us), -8.65 mV ff_hot (2 us) | 1.2012, 1.1998 V |

In attempt 1 the wake_by_enable_vref row held at tt, ss_cold and ff_hot for EN low 2 us and 20 us, and the code matched the wake bench at tt and ss_cold (31). At ff_hot it read 31 against 30. The 3 MOhm timer of attempt 3 ended the boost before IDAC reached its target at ss_cold, so the design keeps attempt 4. At ff_hot it reads code 31 (1.1998 V) where the wake bench on the same netlist reads 32 (1.1977 V).

## Results

The enwake bench on the schematic, on commit 381c3d8, gives the figures below for the second wake. The wake bench on the same commit reads code 31 at tt and ss_cold and 32 at ff_hot.

| Corner | EN low | VREF | Code | IDAC error at CAL | wake_us |
|--------|--------|------|------|-------------------|---------|
| tt | 2 us | 1.2028 V | 31 | -2.26 mV | 11.67 |
| tt | 20 us | 1.2028 V | 31 | -0.81 mV | 12.50 |
| ss_cold | 2 us | 1.2012 V | 31 | -0.15 mV | 12.95 |
| ss_cold | 20 us | 1.2012 V | 31 | +0.15 mV | 15.54 |
| ff_hot | 2 us | 1.1998 V | 31 | -8.65 mV | 14.90 |
| ff_hot | 20 us | 1.1998 V | 31 | -5.92 mV | 15.35 |

## Open

At ff_hot IDAC is still several mV below its final value when CAL rises. The DAC diode there works at a Vsg near 0.21 V, deep in weak inversion, and with about 14 pF on IDAC it recovers from below with a time constant near 2 us. Every boost that reaches the target in time at ss_cold pulls IDAC 200 mV or more below it at ff_hot. A boost that stops when the diode current reaches a fraction of its working value, sensed by a DAC-unit copy on IDAC, would remove the dip. A shorter timer helps ff_hot only a little and leaves IDAC tens of mV high at ss_cold (attempt 3). The row holds at every corner, but at ff_hot the search still runs on a reference that is settling by several mV.

## After the 32-clock settle

With the settle before CAL at 32 clocks, the enwake bench (`signoff sim signoff/hantrim.toml enwake --corner tt,ss_cold,ff_hot` on 977ff53, leaves extracted) reads IDAC within 0.96 mV of its final value when CAL rises, at both EN-low times and every corner (idac_err_mv from -0.964 at ff_hot to 0.237 at tt). The search no longer runs on a settling DAC reference.

## Reference that follows the pair's gm

The DAC reference is now a copy of the first stage whose loop sets IDAC (doc/failures/trim-range-window.md). IDAC sits on a short diode, and the copy trims the diode's share of a quarter-unit VBN sink through XKCT, whose gate is the copy's output G1R. The wake bench prints idac_err_pct, the DAC unit current at the first decision of the search against its value at the last decision, and the row idac_settling holds it at 0.78 % (1/128) or less. The first decision is taken two clocks after RST_CMP first falls, and the last two clocks before CAL falls, 2.5 us later.

The copy's output current is a few tens of nA, and it slews G1R across its compensation capacitor. Any start that leaves G1R at a rail therefore takes 5 to 10 us to recover, and the search runs on a unit current up to twice its final value. The attempts are listed in the table below, each run in the wake bench at tt (`signoff sim signoff/hantrim.toml wake --corner tt`), leaves extracted.

| Attempt | Change | idac_err_pct | Run |
|---------|--------|--------------|-----|
| 1 | 1 pF at G1R, 2 MOhm zero, no hold of G1R | 40.8 | /work/runs/dac/wake2_tt, commit d1e9ac5 with the zero |
| 2 | G1R held at the copy's mirror diode (RMA) during the IDAC boost | 38.2 | /work/runs/dac/wake3_tt |
| 3 | hold released 2.8 us after the boost, when the copy runs | 36.8 | /work/runs/dac/wake5_tt, commit db4c4e6 |
| 4 | XKCT 8 um wide, so that G1R settles at RMA | 34.9 | /work/runs/dac/wake6_tt |
| 5 | DAC units of 0.42 um by 8 um (C of IDAC 2.4 times lower), 0.5 pF and 1 MOhm at G1R | 1.05 | /work/runs/dac/wake4_tt (XKCT 5 um) |
| 6 | attempt 5 with XKCT 8 um wide | 0.763 | /work/runs/dac/wake7_tt, commit ebd971e |
| 7 | attempt 6 with the hold released about 4 us after the boost (6 MOhm) | 0.948 | /work/runs/dac/wake8_tt |

Attempts 1 to 4 kept the DAC units at 0.42 um by 20 um, about 3 pF on IDAC, and the loop then had to cross over near 125 kHz to keep its phase margin, too slow to settle from the start in the 7 us between the core start and the first decision. In attempts 1 and 2 the hold was released before the copy ran, and G1R wound up to the supply. The shorter unit costs about 1.6 times the mismatch of a unit.

At the other corners attempt 6 gives 4.97 % at ss_cold and 0.281 % at ff_hot (`signoff sim signoff/hantrim.toml wake --corner ss_cold` and `--corner ff_hot`, commit ebd971e, leaves extracted). At ss_cold the core starts about 1.5 us later than at tt, the hold is released at 9.3 us while the copy's mirror is still coming down, and G1R is left 0.13 V above its end point, from where it slews for about 5 us. The longer hold of attempt 7 brought ss_cold to 2.87 % but left tt at 0.948 %, because the loop then has only 3.8 us at tt, so the design keeps attempt 6. idac_settling is met at tt and ff_hot and missed at ss_cold, where its best figure is 2.87 % (attempt 7). A release tied to the copy's own start (for example a delay that begins when VBN rises) instead of the EN timer would serve both corners, and was not tried.

## Release of the G1R hold from the copy's own current

With the slower start-up merged, the timer from EN ends the hold of G1R before the copy runs at every corner. The wake bench on 1932f85 (`signoff sim signoff/hantrim.toml wake --corner C`, leaves extracted, runs /work/runs/main/m1_wake_tt, m1_wake_ss_cold and m1_wake_ff_hot) gives the figures below.

| Corner | idac_err_pct |
|--------|--------------|
| tt | 1.49 |
| ss_cold | 4.42 |
| ff_hot | 2.54 |

The figure follows IDAC itself. In the runs below, 1 mV of IDAC at the first decision is about 2 % of the unit current at tt and ss_cold, so the row asks IDAC to be within about 0.4 mV of its end point 0.9 us after CAL rises.

In every attempt the resistor of the release timer was replaced by XTRM, a mirror device on RMA with its source on TBD. It charges Cte only once the boost has ended and the copy's mirror carries current, so the hold ends a fixed charge after the copy starts and not a fixed time after EN. XTRM is off in power-down, where TBD and TE are both low. The attempts are listed in the table below, each run in the wake bench on the working tree ahead of 1932f85, leaves extracted, with the command `signoff sim signoff/hantrim.toml wake --corner C --out /work/runs/idac/RUN`.

| Attempt | Change | tt | ss_cold | ff_hot | Runs |
|---------|--------|----|---------|--------|------|
| 1 | XTRM 5 um by 10 um, Cte 0.25 pF | 3.79 | 1.39 | not run | a1_wake_tt, a1_wake_ss_cold |
| 2 | attempt 1 with Cte 0.16 pF and XKCT 7 um wide | 1.74 | 1.55 | not run | a2_wake_tt, a2_wake_ss_cold |
| 3 | attempt 2 with XKD 2.5 um wide, the sink half a VBN unit and XKCT 14 um wide | 0.187 | 1.56 | 3.96 | a3_wake_tt, a3_wake_ss_cold, a3_wake_ff_hot |

In attempt 1 the copy's mirror started to come down near 7.7 us at tt and 10.8 us at ss_cold, and the hold ended near 9.8 us and 12.8 us, read from a copy of the bench deck with the internal nodes saved. G1R was at its end point at the first decision at tt, but IDAC was still 2.2 mV low. It had followed an overshoot of G1R of about 2 mV after the release and recovered with a time constant near 1 us. RMA itself was still 15 mV above its end point at tt and 8 mV at ss_cold when the hold ended, because VBN settles until about 12 us at tt and 15 us at ss_cold. At ss_cold VBN also steps by about 3 mV near the rise of CAL.

With XKCT 8 um wide, G1R settles 4.6 mV above RMA at tt and 12 mV above at ss_cold. The 7 um device of attempt 2 moved it to 6.4 mV below at tt and 3.7 mV above at ss_cold, and the shorter timer released the hold near 9.3 us at tt. Neither change brought the figure under the limit.

Attempt 3 doubled the diode and the sink, and XKCT with them. It met the row at tt but broke three others. The loop crossed over at 268 kHz with 43.9 degrees of phase margin at tt (`signoff sim signoff/hantrim.toml dacstb --corner tt`, run a3_dacstb_tt), below the 45 degrees of dac_reference_stability, because the gm of XKCT doubled against the same 0.5 pF at G1R. The offset bench (runs a3_offset_tt, a3_offset_ss_cold, a3_offset_ff_hot) read a step of 80.40, 80.15 and 81.16 uV at tt, ss_cold and ff_hot, above the 80 uV of trim_step, with the range at 5.065, 5.050 and 5.113 mV. At ff_hot the wake also missed valid_after_settling at 1.262 mV. There the core starts before the boost ends, the hold ended near 6.9 us and G1R settles about 60 mV below RMA with XKCT 14 um wide, so G1R was still moving at the first decision (9.7 us) and IDAC was 2.7 mV above its end point. The dacstb bench at ss_cold and ff_hot, the enwake and powerdown benches were not run on any attempt.

The circuits of 1932f85 are kept. The best figure at ss_cold is 1.39 % (attempt 1), against 4.42 % on 1932f85, but that attempt costs tt (3.79 %). The release from the copy's current removed the late start at ss_cold, where the figure fell from 4.42 % to 1.39 %. What remains is the recovery of IDAC in the few microseconds between the release and the first decision, while VBN itself is still settling. A faster loop needs a larger G1R capacitor or a lower zero to keep its phase margin, and the trim step left its limit when the diode and the sink were resized, so any such change has to pass the offset and dacstb benches before the wake.
