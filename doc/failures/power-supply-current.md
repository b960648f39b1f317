# Supply current above the macro's own budget

## 1. Failure

The specification's supply_current row allows 30 uA at tt, calibrated and with the clock stopped. The macro's own budget (architecture Section 4) is 15 uA, held by the project row supply_current_aim. Before the DAC reference was rebuilt the wake bench gave 18.5 uA at tt, of which the current conveyor of the old reference took about 4.5 uA to make DAC units of 2 nA.

## 2. Where the current goes

The wake deck that `signoff sim signoff/hantrim.toml wake --corner tt` wrote on commit 1932f85 was rerun in ngspice with a zero-volt source in the VDDA pin of each block, averaged over the last 5 us of the run (leaves extracted). The table below gives the split.

| Block | Current |
|-------|---------|
| hantrim_opamp (MP_OUT into the core and the divider, first stage, trim DAC 0.28 uA) | 11.33 uA |
| hantrim_bias (DAC reference 1.05 uA, VBN, VBC and VCM legs with their floors) | 4.47 uA |
| hantrim_startup (detectors after DONE) | 0.42 uA |
| hantrim_cmp (off with CAL low) | 0.04 nA |
| total | 16.22 uA |

The divider takes about 0.3 uA more than before, because the tc curve was centred by a larger PTAT term (VBG near 1.241 V) and the divider top, which sets the output impedance, kept its seven units.

## 3. Attempts

Each attempt below was run on the same scratch copy of that wake deck at tt, leaves extracted, with the change made only in the copied netlist.

| Attempt | Change | Supply current | Code, VREF |
|---------|--------|----------------|------------|
| 1 | DAC reference rebuilt as a quarter-scale copy of the first stage at 1.05 uA, and standard-Vt headers (commit 1932f85, as built) | 16.22 uA | 31, 1.19989 V |
| 2 | VCM leg at half current: two stacked copies of G2, 673 kOhm and two pnp units | 15.65 uA | 31, 1.19989 V |
| 3 | VCM leg on only while CAL is high, through a standard-Vt header driven from CAL | 15.17 uA | 31, 1.19990 V |

Attempt 3 is the change that the budget asks for, and it still misses 15 uA. It also shows why it was not kept. With the leg off, VCM falls to 0.06 V, and when CAL rises the input switches share the pair's gate charge onto it. VCM is then 0.91 V, and it reaches its final 1.00 V with a time constant near 0.5 us, so the first decision of the search sees the common mode 18 mV off. The search ended at the same code at tt, but the common-mode step adds an error at every corner and mismatch sample that no bench of this change covered. Holding VCM while the leg is off would need a keeper that loads neither tap.

## 4. Status

supply_current_aim stays missed at 16.22 uA (as built) and stands in signoff/pending. The specification's row of 30 uA is met.
