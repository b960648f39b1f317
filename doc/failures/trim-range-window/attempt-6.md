# Trim range, attempt 6

Design: as attempt 5 with DAC units of 0.42 um by 8 um in hantrim_opamp and in the copy, a driver (XKCT, 8 um by 10 um) sized so that G1R settles at the copy's mirror diode at tt, the short diode at 1.25 um by 1 um, lead compensation of 0.5 pF and 1 MOhm at G1R, and DV scaled again (XDVD 56.93 um). Commit ebd971e, leaves extracted.

Offset bench, `signoff sim signoff/hantrim.toml offset --corner tt,ss_cold,ff_hot`.

| Corner | Temperature | lsb_uv | trim_range_mv |
|--------|-------------|--------|---------------|
| tt | -20 C | 79.56 | 5.012 |
| tt | 27 C | 79.65 | 5.018 |
| tt | 110 C | 78.85 | 4.97 |
| ss_cold | -20 C | 79.51 | 5.009 |
| ss_cold | 110 C | 78.56 | 4.95 |
| ff_hot | -20 C | 79.62 | 5.016 |
| ff_hot | 110 C | 79.77 | 5.025 |

trim_range, trim_step and trim_step_temperature hold. The spread of the three judged corners is 0.3 %, against 5 % for the flat-step reference. The remaining spread comes mostly from the copy's mirror, whose output (G1R) and diode (RMA) sit up to tens of mV apart at the corners, and from VBG itself.
