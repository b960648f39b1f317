# pnp array mismatch above its budget line

## Symptom

The mismatch budget gives Q1 and Q2 together 0.07 mV sigma of the emitter-voltage difference (0.13 % of VT ln 8 at 27 C). The pnp_ratio bench of signoff/hantrim_pnp.toml forces 3 uA into E1 and E2 and compares the difference with VT ln 8 over 30 fixed-seed samples at tt. With one Q1 unit against eight Q2 units in a 5x5 array it gave 0.144 % (0.079 mV) on the extracted array and 0.134 % (0.072 mV) on the schematic (CI run of 3f83ddc).

## Cause

The kit draws the mismatch of Is, bf and XTI for each unit, and extraction adds only capacitance, so no placement moves the figure. The single Q1 unit sets most of it, because the sigma of the difference goes as one over the square root of the units on each side.

## Attempts

Each attempt keeps the ratio of 8 and the 3 uA branch current. Attempt 1 is from the CI run of 3f83ddc. Attempts 2 and 3 are `signoff sim signoff/hantrim_pnp.toml pnp_ratio --corner tt --schematic --samples 30` on copies of e73b9b0 (whose circuits equal those of 3f83ddc) that differ only in circuits/hantrim_pnp.spice.

| Attempt | Q1 units | Q2 units | Sigma | Result |
|---------|----------|----------|-------|--------|
| 1 | 1 | 8 | 0.134 % (extracted 0.144 %) | missed |
| 2 | 2 | 16 | 0.114 % | met on the schematic, 12 % margin |
| 3 | 4 | 32 | 0.070 % | met |

## Fix

Q1 is now four units in the centre of a 10x10 array and Q2 the 32 units around them. The 28 extra emitter junctions on E2 are padded with 32 units on E1, in the rim around the 6x6 block and at the outer corners, in the same proportion as the 1:8 array had (eight padding units for seven junctions). The remaining 32 units of the outer rim are dummies. Two units against sixteen was not chosen, because its margin is inside the spread that the change from schematic to extracted showed with 1:8.

Q1 at four times the area runs at a quarter of the current density, so VEB1 falls by VT ln 4 (36 mV at 27 C). Ra grows from 25 to 29 units, which raises (Ra + Rb)/R3 from 9.67 to 10.33 and puts the zero-TC point back. The VCM leg of hantrim_bias now ends in four pnp units too, so it keeps the tap common mode. The extracted array gives 0.053 % (`signoff run signoff/hantrim_pnp.toml`, tt, 30 samples, on the commit that brings this note).

The operating-point benches carry nodesets for X, Z and the taps. With the old values (X at 0.71 V), the offset bench at tt and -20 C converged at code 63 to a collapsed point with VREF at 0.624 V and printed a step of 104.6 uV. The nodesets now follow the lower VEB1 (X at 0.675 V, Z at 0.62 V, taps at 0.97 V), and the same run gives 75.4 uV.
