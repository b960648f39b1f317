# Comparator bench: no figure at ss_cold from an unsettled operating point

## 1. Failure

In the run of .ci/run on a fresh clone of b848027, the cmp bench at ss_cold printed none of its figures, so the rows cmp_plus_1lsb and cmp_minus_1lsb had no value there and signoff failed. The deck set its fail flag without saying which check had set it.

## 2. Cause

The bench reads the trim step and the balance from the closed loop at the codes 0, 63 and 32: an `op`, then 5 us of transient, and the loop must move by 2 uV or less between 3.5 us and the end. At ss_cold `op` converges only through ngspice's transient fallback, which runs for 10 us by default. The start-up takes about 17 us to cut its floor at ss_cold, so the fallback ended with FADE still at 0.77 V, and the loop at code 0 went on moving by 85 uV over the 5 us that followed. The check set the fail flag, and the deck printed nothing.

## 3. Fix

The deck sets `optran 1 1 1 100n 50u 0`, so a fallback runs for 50 us, past the floor's cut at every corner. In a probe of the deck that `signoff sim` built at ss_cold (leaves extracted), the loop at code 0 then held its input flat at 2.668 mV over the settling window. Each place in the deck that sets the fail flag now also prints a line that starts with "cmp bench: error:" and names the check, so a run without figures says why.
