# Trim range, attempt 2

Design: as attempt 1 with Rdac of 10 segments (0.98 MOhm), which scales the step by 1.36 to centre it on the window at tt. The offset bench was given nodesets for RT, PG and VBR.

Offset bench, schematic, working tree ahead of the commit that brings the flat reference (Rdac the only difference).

| Corner | Temperature | lsb_uv | trim_range_mv |
|--------|-------------|--------|---------------|
| tt | -20 C | 80.20 | 5.05 |
| tt | 27 C | 80.46 | 5.07 |
| tt | 110 C | 80.58 | 5.08 |
| ss_cold | -20 C | 79.11 | 4.98 |
| ss_cold | 110 C | 78.88 | 4.97 |
| ff_hot | -20 C | 81.91 | 5.16 |
| ff_hot | 110 C | 84.81 | 5.34 |

The step is flat over temperature at tt and ss_cold, but the process spread of 7.5 % puts tt and ff_hot above 80 uV and ss_cold below 79.4 uV. No corner lies inside the window. The same bench at 1.62 V and 1.98 V moved the step by 0.5 to 1.1 %, so the spread is not the supply's.
