# VREF droops during calibration when hot

## Symptom

The wake waveforms were read at CAL's edges after the start-up floor and the 8-clock settle went in. In the wake bench at ff_hot (`signoff sim signoff/hantrim.toml wake --corner ff_hot` on 49dde4e, leaves extracted), CAL rises at 6.48 us with VREF at 1.182 V, 17 mV below its final value, and VREF falls to 1.069 V by the time CAL falls at 10.10 us. The loop then recovers with an overshoot to about 1.28 V and settles at 1.1997 V, 0.21 mV from its final value when VALID rises. The crossing runs of `make crossings` on 7edd16f show the same droop at the hot crossings, and one start that is not yet settled.

| Corner | VREF when CAL rises | Lowest VREF during CAL | Final VREF |
|--------|--------------------|------------------------|------------|
| ff_hot (wake bench) | 1.1824 V | 1.0691 V | 1.1997 V |
| ff_hot_low | 1.2058 V | 1.0523 V | 1.2016 V |
| ff_rc_high | 1.2025 V | 1.1635 V | 1.2008 V |
| ss_hot_low | 1.3278 V | 1.2293 V | 1.2011 V |
| ff_cold_high | 1.1907 V | 1.1907 V | 1.1977 V |
| ss_rc_low | 1.2029 V | 1.2029 V | 1.2032 V |

At ss_hot_low the first CAL lasts only 0.5 us (8.10 to 8.60 us), so that search was cut and run again.

## Cause

The cause has not been found yet. The droop appears only at 110 C, so leakage into the held G2 is the first suspect. G2 sits on its 2 pF hold capacitor while CAL is high. The search itself is not disturbed enough to miss the function rows, but it runs on a core that is up to 150 mV away from its working point. That common mode is not the one at which the offset is later cancelled.

## Fix

None yet. The item stays open in signoff/pending as cal_hold_droop, together with the 8-clock settle that leaves ss_hot_low and ff_hot unsettled when CAL rises.
