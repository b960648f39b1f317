# Offset bench reached the DAC reference unsettled

## Symptom

With the copy-of-the-first-stage reference, the offset bench read a step of 103.0 uV at ss_cold against 77.7 uV at tt, and a rerun of the same deck read 93.6 uV at tt. The copy's output G1R drew about 7 nA from its 1 pF compensation capacitor at the printed operating point, so the point was not a DC solution.

## Cause

At ss_cold, and at some codes elsewhere, the DC operating point fails in gmin and source stepping and ngspice falls back to a transient of 10 us. The copy's loop crosses over near 100 kHz and moves G1R by a few tens of nA into 1 pF, so 10 us does not settle it. The printed currents and the step then depend on where the fallback stopped.

## Fix

The offset bench sets `optran 1 1 1 100n 200u 0`, so that the fallback runs 200 us, and gives nodesets for G1R, RMA and VCAS. The DC path is unchanged. With it ss_cold reads 79.44 uV (commit aca7956, leaves extracted) and the figures of every corner repeat from run to run. The loop-gain bench of the reference uses the same setting.
