# Wake peak under supply injection

## 1. Failure

The wake_peak row holds the peak of VREF in the quiet 5 us wake at 1.26 V or less, and it holds at every corner (1.212, 1.239 and 1.236 V at tt, ss_cold and ff_hot, wake bench in the CI run of 0d2c83e). The wakes under 150 mV at 10 MHz on VDDA peak higher. The decks that signoff wrote for the wake_noisy bench in that CI run were copied to a scratch folder, given a save and a wrdata of VDDA, G2, DONE, CAL, the trim word and VREF, and run in ngspice with the same netlists (leaves extracted). The noisy half of each run gave the figures below. VREF is averaged over 100 ns, one ripple period, so the peak is the overshoot of the loop and not the ripple.

| Corner | DONE | Peak of VREF, 100 ns average | At | Final code, quiet and noisy | VREF after the wake |
|--------|------|------------------------------|----|-----------------------------|---------------------|
| tt      | 6.76 us | 1.283 V | 9.04 us | 31, 32 | 1.20016 V |
| ss_cold | 9.86 us | 1.244 V | 9.28 us | 31, 30 | 1.20328 V |
| ff_hot  | 3.80 us | 1.307 V | 5.93 us | 31, 30 | 1.19897 V |

At ff_hot the peak comes 0.5 us after the floor on G2 is released (quiet wake: release at 5.38 us, peak 1.236 V at 5.77 us). At tt it comes at 9.04 us, 0.5 us after the release in the quiet wake (8.50 us). The release was not saved in the noisy runs. The overshoot is gone about 1 us after its peak, and DONE never fell again in these runs.

## 2. Cause

Not established. The overshoot follows the release of the start-up floor, when the first stage takes G2 over from the floor while it is still recovering from the start-up. Rectification of the ripple in the first stage during that recovery is the likely mechanism, since the quiet wake at the same corner peaks 70 mV lower, but no probe separated it.

## 3. Status

No fix has been tried. No row of the specification or of the project judges the peak under injection, and the final VREF meets wake_under_injection at every corner (at most 0.176 %). The item stands in signoff/pending as wake_peak_under_injection. The 100 MHz and 1 GHz wakes were not examined this way.
