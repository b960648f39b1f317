# Trim range, attempt 4

Design: the DAC reference is a quarter-scale copy of the first stage with DV between its gates from a VBG divider (taps near 0.97 V at tt, DV about 5.15 mV), sixteen DAC units of 0.42 um by 20 um in the copy, and the DAC cells cascoded. The driver of IDAC is a short diode with a trim device on the copy's output. Working tree ahead of commit f98c3f9, leaves extracted.

Offset bench, `signoff sim signoff/hantrim.toml offset --corner tt,ss_cold,ff_hot`.

| Corner | Temperature | lsb_uv | trim_range_mv |
|--------|-------------|--------|---------------|
| tt | -20 C | 77.50 | 4.88 |
| tt | 27 C | 77.71 | 4.90 |
| tt | 110 C | 77.24 | 4.87 |
| ss_cold | -20 C | 102.96 | 6.49 |
| ss_cold | 110 C | 76.98 | 4.85 |
| ff_hot | -20 C | 74.52 | 4.69 |
| ff_hot | 110 C | 78.03 | 4.92 |

At tt the step is flat over temperature within 0.6 %. The figures at ss_cold and -20 C and at ff_hot and -20 C came from operating points that ngspice reached only through its transient fallback, which runs 10 us and did not settle the copy's loop (doc/failures/bias-dacref-operating-point.md). The copy's cascodes also lacked headroom at ss_cold with VBG at 1.33 V (code 0), where its balance was 9 nA off.
