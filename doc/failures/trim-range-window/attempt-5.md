# Trim range, attempt 5

Design: as attempt 4 with the taps about 60 mV lower (XDV2 of 1.46 MOhm), the copy's cascodes at 0.42 um width for headroom at ss_cold, and DV scaled to centre the corners on the window (XDVD 56.55 um). The offset bench runs its transient fallback for 200 us. Commit aca7956, leaves extracted.

Offset bench, `signoff sim signoff/hantrim.toml offset --corner tt,ss_cold,ff_hot`.

| Corner | Temperature | lsb_uv | trim_range_mv |
|--------|-------------|--------|---------------|
| tt | -20 C | 79.29 | 5.00 |
| tt | 27 C | 79.56 | 5.012 |
| tt | 110 C | 79.11 | 4.98 |
| ss_cold | -20 C | 79.44 | 5.005 |
| ss_cold | 110 C | 78.84 | 4.97 |
| ff_hot | -20 C | 79.25 | 4.99 |
| ff_hot | 110 C | 79.89 | 5.033 |

trim_range holds at the three corners and both trim_step rows hold. The IDAC node of this design settled too slowly for the search (doc/failures/bias-idac-settling.md), which led to attempt 6.
