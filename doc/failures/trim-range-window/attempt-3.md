# Trim range, attempt 3

Design: as attempt 2 with Rdac of ten 98 kOhm segments and one of 69 kOhm (1.05 MOhm), which puts the largest step, at ff_hot and 110 C, just under 80 uV so that trim_step holds everywhere.

Offset bench, schematic, on the committed design.

| Corner | Temperature | lsb_uv | trim_range_mv |
|--------|-------------|--------|---------------|
| tt | -20 C | 75.41 | 4.75 |
| tt | 27 C | 75.64 | 4.77 |
| tt | 110 C | 75.77 | 4.77 |
| ss_cold | -20 C | 74.41 | 4.69 |
| ss_cold | 110 C | 74.19 | 4.67 |
| ff_hot | -20 C | 77.00 | 4.85 |
| ff_hot | 110 C | 79.76 | 5.02 |

trim_step holds at every corner and both temperature ends. trim_range holds only at ff_hot and 110 C.
