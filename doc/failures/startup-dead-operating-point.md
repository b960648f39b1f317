# Dead core as an operating point of the faded start-up

## 1. Failure

The CI-style run of commit 14d022b (`bash .ci/run` on a fresh clone with an empty HOME, stopped after 56 minutes) missed two rows of the specification at ss_cold. The emi bench printed shift_pct = 2.32 % and refires = 1 at 10 MHz, and 2.70 % and 1 at 100 MHz, against 1 % and 0. Its log gave vref_quiet = 11.4 mV before any injection, so the transient had started from a dead core. The tc bench found no valid operating point at -20 C at ss_cold (VBG 49 mV) and at 40 C at ff_hot (VBG 36 mV), and printed no figure. The operating point at ss_cold converged only by true gmin stepping, and it held VBG at 12 mV, DONE at 4 mV, G2 at 1.40 V and FADE at 1.79 V.

## 2. Cause

The faded floor lifts FADE to VDDA through XMdlu1 and XMdlu2 once the cut comes (PD low). PD is low when DLS, which follows FADE through 2 MOhm, is high. With FADE high, DLS is high, PD is low and the lift holds FADE high, whatever DONE does. A dead core with DONE low, the tie XMtie off and the floor cut is therefore a DC solution, and the operating point found it. A wake from a supply ramp never enters it, because FADE and DLS start low on their capacitors, so the wake benches passed.

## 3. Fix

XMdlu3, a third pfet in series with the lift, opens while DONE is low. FADE then follows DONE down through its resistor, the floor returns and the dead core is no longer a DC solution. In every wake DONE is high when the lift acts, so the wakes are unchanged. The figures of the repaired start-up are in README.md, Section 2, from the runs named there.
