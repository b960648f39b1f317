# Model bench: the search deck voided by the analog and event alternation

## 1. Failure

In the run of .ci/run on a fresh clone of b848027, the planted fault q2_seven_units (tests/faults/q2_seven_units.patch, Q2 of 28 units) was not caught: the model bench at ss_cold exited with an error because ngspice stopped the search deck (benches/model/search.sp) with "Too many analog/event-driven solution alternations" at its operating point. The row model then had no value at ss_cold instead of a miss, and signoff counted the fault as not caught.

## 2. Cause

search.sp solves the operating point of the whole macro with the logic bridged in by d_cosim. At the operating point ngspice alternates between the analog solution and the event-driven one until both stop changing, and gives up after ten rounds. With the faulty core at ss_cold, DONE and SUPOK sat near the thresholds of the analog-to-digital bridges, and the alternation did not end. The logic is held in reset for the first 200 ns of the deck, so the event-driven side has nothing to decide at the operating point.

A deck with `.options maxopalter=200` in place of ten rounds was still running after 15 minutes on the same copy and was stopped.

## 3. Fix

search.sp takes its operating point with `.options noopalter`, without the alternation; the logic takes the bridged levels from the first time step on, while it is still in reset. On the copy with the fault, `signoff sim signoff/hantrim.toml model --corner ss_cold` then ran to the end and gave VREF 1.1674 V at code 31 against 1.1986 V from the model, so the row model misses with 31.5 mV, as the fault requires. On the unchanged macro the same run at ss_cold gave code 31 from both, VREF 1.1985 V, and the row model holds with 0.32 mV (runs on the working tree ahead of the commit that brings this note, leaves extracted).

## 4. The tc bench at ss_cold

The tc bench has the same structure: each temperature is one transient from an operating point with the logic held in reset for 200 ns. In the run of .ci/run on a fresh clone of 8786b5a (with the supply-good tap of the start-up), the operating point at ss_cold and -20 C failed on the same alternation, once at `op` and once at the transient's own operating point, so that temperature had no VREF and the bench printed no figure; the other nine temperatures ran. benches/tc.sp now also sets `.options noopalter`. With it, `signoff sim signoff/hantrim.toml tc --corner ss_cold` on the working tree ahead of the commit that brings this section (leaves extracted) gave VREF 1.19854 V at code 31 at -20 C and the figures in README.md, Section 2.
