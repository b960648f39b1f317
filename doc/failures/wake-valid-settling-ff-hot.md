# VREF still ringing when VALID rises at ff_hot

## Symptom

With the DAC reference that follows the pair's gm (commit ebd971e), the wake bench at ff_hot reads valid_err_mv = 1.393 against the 1 mV of the row valid_after_settling. VREF swings from 1.2097 V to 1.1932 V and back after CAL falls at 12.9 us, with a period near 2.9 us, and VALID rises at 16.85 us while it is still 1.4 mV above its final 1.1969 V. The code is 31, as on the commit before the change. The same bench on commit f98c3f9 reads 0.514 mV, with VALID at 16.98 us and a start-up peak of 1.2364 V against 1.2521 V now.

| Run | valid_err_mv | valid_us | wake_us | vref_peak_v |
|-----|--------------|----------|---------|-------------|
| f98c3f9, /work/runs/dac/base_wake_ff_hot | 0.514 | 16.98 | 16.73 | 1.2364 |
| ebd971e, /work/runs/dac/wake7_ff_hot | 1.393 | 16.85 | 16.98 | 1.2521 |

Both runs are `signoff sim signoff/hantrim.toml wake --corner ff_hot`, leaves extracted.

## Cause

Not established. The ring is the one near 350 kHz that the hold capacitor's comment in hantrim_opamp describes, started by the 13 mV that VREF droops while CAL holds G2. The change adds about 0.85 pF of gate on VBN (the copy's tail, the quarter-unit sinks and the cascode followers), 93 nA of load on VBG and smaller cell drains on D1 and D2, and VALID now rises one clock earlier. The stb bench at ff_hot is unchanged within 1 degree (62.7 and 62.8 degrees).

## Open

The row is missed at ff_hot. Moving the followers' and sinks' gates off VBN, or a hold that droops less at 110 C, are the next steps to try.
