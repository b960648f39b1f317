# Trim range, attempt 3

Design: as attempt 2 with Rdac of ten 98 kOhm segments and one of 69 kOhm (1.05 MOhm), which puts the largest step, at ff_hot and 110 C, just under 80 uV so that trim_step holds everywhere.

Offset bench, schematic, on commit 2744492. The 110 C figures moved by up to 1.8 uV from the first runs of this attempt when the start-up floor was cut from G2 after DONE, which removed a leak into G2.

| Corner | Temperature | lsb_uv | trim_range_mv |
|--------|-------------|--------|---------------|
| tt | -20 C | 75.41 | 4.75 |
| tt | 27 C | 75.64 | 4.77 |
| tt | 110 C | 75.43 | 4.75 |
| ss_cold | -20 C | 74.41 | 4.69 |
| ss_cold | 27 C | 74.47 | 4.69 |
| ss_cold | 110 C | 74.14 | 4.67 |
| ff_hot | -20 C | 77.00 | 4.85 |
| ff_hot | 27 C | 77.53 | 4.88 |
| ff_hot | 110 C | 78.00 | 4.91 |

trim_step holds at every corner and both temperature ends. trim_range holds nowhere, and its best figure is 4.91 mV at ff_hot and 110 C. Rdac was sized when ff_hot at 110 C read 79.76 uV, so about 2 % of step is now left unused there.
