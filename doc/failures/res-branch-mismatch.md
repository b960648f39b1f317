# Rb1 against Rb2 above its budget line

The mismatch budget gives Rb1 against Rb2 0.06 % sigma. The res_ratio bench of signoff/hantrim_res.toml holds VBG, X and Z at their working levels and compares the two Rb strings by their voltages and currents, over 30 fixed-seed mismatch samples at tt.

## Cause

Each Rb was one string of 33 units of res_high_po, W = 2.85 um and L = 25 um. The kit draws the mismatch of every unit from a Pelgrom term in 1/sqrt(W L), so the ratio of two strings depends only on the drawn area of each. With 33 units the run gave 0.077 % on the extracted array and 0.067 % on the schematic (commit e73b9b0). The layout could not move the figure, because extraction adds only capacitance.

## Fix

Each Rb is now two parallel strings of 66 units. Its value, the tap levels and the core currents stay as before, and each Rb has four times the area. Ra, R3 and the divider are unchanged. In the layout every Rb stage takes a slot of two units side by side, and the two strings cross over in nested pairs between stages (doc/layout.md, Section 2).

The figures below come from the res_ratio bench at tt with 30 samples, on commit 1629396.

| Run | Netlist | rb_error_pct sigma | divider_error_pct sigma |
|-----|---------|--------------------|-------------------------|
| `signoff sim signoff/hantrim_res.toml res_ratio --corner tt --schematic --samples 30` | schematic | 0.031 % | 0.0028 % |
| `signoff run signoff/hantrim_res.toml` | extracted | 0.029 % | 0.0026 % |

The larger array adds capacitance at the taps. The macro was checked with `signoff sim signoff/hantrim.toml` on the same commit, leaves extracted, as listed below. The phase margin is about 4 to 5 deg below the CI run of 3f83ddc, whose circuits are otherwise the same, and the other figures are within 0.4 dB, 0.001 % and 0.1 ppm/C of that run.

| Bench | Figure | tt | ss_cold | ff_hot |
|-------|--------|----|---------|--------|
| stb | pm_deg, 1 pF and 10 pF | 67.5, 67.4 deg | 71.8, 71.7 deg | 60.9, 57.6 deg |
| psrr | psrr_db at 1 MHz | 40.2 dB | 37.2 dB | not run |
| balance | vd_pct_1g | 0.081 % | 0.076 % | not run |
| tc | tc_ppm | 16.6 ppm/C | not run | not run |
