# Supply rejection missed at two crossings

## 1. Failure

The psrr bench (VREF ripple against VDDA ripple at 1 MHz, 10 pF on VREF, code 32) met the specification's 25 dB at tt, ss_cold and ff_hot with little margin and missed it at two crossings of sweeps/hantrim_crossings.toml. The figures below are from `signoff sim` on commit 3798582. The CI corners come from signoff/hantrim.toml, with hantrim_res, hantrim_pnp and hantrim_pair extracted and the other blocks on the schematic. The crossings come from sweeps/hantrim_crossings.toml, which has no layout keys, so every block is on the schematic there. signoff prints every one of these figures as schematic, because the op-amp, bias, start-up and comparator are not drawn.

| Corner | psrr.psrr_db | stb.pm_deg, 1 pF and 10 pF |
|--------|--------------|----------------------------|
| tt           | 29.2 dB | 74.4, 76.6 deg |
| ss_cold      | 28.4 dB | 78.3, 79.4 deg |
| ff_hot       | 26.6 dB | 68.3, 70.9 deg |
| ss_hot_low   | 28.0 dB | 77.3, 79.2 deg |
| ff_cold_high | 25.4 dB | 71.6, 73.2 deg |
| ss_rc_low    | 22.8 dB | 72.0, 74.9 deg |
| ff_rc_high   | 34.8 dB | 76.8, 78.3 deg |
| ff_hot_low   | 21.7 dB | 68.2, 69.9 deg |

## 2. Cause

The psrr decks of ss_rc_low and ff_hot_low were run by hand with the ripple read at every op-amp node. At 1 MHz G2 followed VDDA to within 0.3 to 0.4 dB, yet MP_OUT still saw a source-to-gate ripple of -23.6 dB (ss_rc_low) and -22.6 dB (ff_hot_low) of the VDDA ripple. The cascode gate VBC carried -19 dB of the VDDA ripple at 10 kHz and -13.6 dB at 1 MHz, and D1 and D2 followed it. D2 is the return of the Miller capacitor, so the current Cc drew from D2 was taken from G1 through the output cascode and moved G2 against VDDA.

The paths were told apart by holding nodes quiet in copies of those decks (a 1 uF capacitor to VSSA behind 1 GOhm, which leaves the operating point unchanged). These were diagnostic runs only and are not part of the design.

| Change in the hand-run deck | ss_rc_low | ff_hot_low |
|-----------------------------|-----------|------------|
| none | 22.8 dB | 21.7 dB |
| VBC held quiet at both cascodes | 34.8 dB | 32.0 dB |
| VBC held quiet at the output cascode only | 34.4 dB | 31.5 dB |
| VBC held quiet at the mirror-side cascode only | 22.8 dB | 21.9 dB |
| VBN held quiet | 22.4 dB | 20.4 dB |
| Cc returned to VSSA instead of D2 | 32.5 dB | 29.5 dB |

The Miller path through D2 therefore carries the ripple. The tail (VBN), the mirror and the hold capacitor are not the cause. The loop gain falling past the crossover only sets how much of that injection reaches VBG.

## 3. Attempts

Every attempt was run with `signoff sim signoff/hantrim.toml psrr stb --corner tt,ss_cold,ff_hot` and `signoff sim sweeps/hantrim_crossings.toml psrr stb --corner ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low` on a working copy of commit 3798582 with only hantrim_opamp changed. The worst figures of each are given below.

| Attempt | Change | Worst psrr | Worst phase margin | Wake at ss_cold |
|---------|--------|------------|--------------------|-----------------|
| 1 | Cc 1 pF, hold capacitor 4 pF | 26.4 dB (ff_hot_low) | 51.9 deg (ff_hot, 10 pF) | not run |
| 2 | VBC through 1 MOhm and 1 pF at both cascode gates | 33.4 dB (ff_hot_low) | 55.2 deg (ff_hot, 10 pF) | valid_us 25.35 us with Cc 1.5 pF |
| 3 | as 2, with Cc 2 pF | 34.2 dB (ff_hot_low) | 65.6 deg (ff_hot, 10 pF) | valid_us 26.23 us (missed) |
| 4 | VBC through 98 kOhm and 1 pF, Cc 1.5 pF | 30.6 dB (ff_hot_low) | 61.2 deg (ff_hot, 10 pF) | valid_us 23.85 us |

Attempt 1 moved the dominant pole from the Miller capacitor to the hold capacitor, which is referred to VDDA. It left too little margin at ff_hot_low and cost 19 degrees of phase margin.

In attempt 2 the filter pole (near 160 kHz) sat at the loop's crossover. VBC also follows G2, because it is made by a copy of MP_OUT, so the filter put a pole near the crossover into that local path. Attempt 3 regained the margin by lowering the crossover with a larger Cc, but the wake then missed valid_time at ss_cold by 1.2 us. The wake at ss_cold waits for SUPOK, which rises once VBG has come back from the start-up overshoot, and that recovery was slower in two ways. The slow filter lagged VBC as it rose, which starved the mirror-side cascode while the first stage pulled G2 up (valid_us 25.35 us with the filter and Cc 1.5 pF). The larger Cc added to the load that the first stage lifts (valid_us 24.85 us with Cc 2 pF and no filter). The same wake at ss_cold on commit 3798582 gave 23.73 us.

Attempt 4 is kept. The filter is a single 98 kOhm segment and a 1 pF capacitor to VSSA. Its own time constant is about 0.1 us (1.6 MHz), and the source resistance of the VBC leg lowers the pole further, but it stays above the crossover and does not slow the start-up. Cc and the hold capacitor are unchanged.

## 4. Result

The figures below come from attempt 4, run with the commands of Section 3.

| Corner | psrr.psrr_db | stb.pm_deg, 1 pF and 10 pF |
|--------|--------------|----------------------------|
| tt           | 39.6 dB | 71.1, 71.0 deg |
| ss_cold      | 36.7 dB | 75.6, 75.5 deg |
| ff_hot       | 37.2 dB | 64.2, 61.2 deg |
| ss_hot_low   | 36.5 dB | 74.1, 74.5 deg |
| ff_cold_high | 34.7 dB | 68.6, 67.5 deg |
| ss_rc_low    | 33.4 dB | 68.3, 67.4 deg |
| ff_rc_high   | 41.6 dB | 73.9, 74.0 deg |
| ff_hot_low   | 30.6 dB | 64.5, 61.8 deg |

The checks of the other rows after the change are listed below. They come from signoff/hantrim.toml, with the three drawn leaves extracted.

| Bench | Corner | Figures |
|-------|--------|---------|
| wake | tt | vref_v 1.2029 V, wake_us 16.46 us, valid_us 21.85 us, valid_err_mv 0.007 mV, code 31 |
| wake | ss_cold | vref_v 1.2011 V, wake_us 16.50 us, valid_us 23.85 us, valid_err_mv 0.004 mV, code 31 |
| emi, fin = 10 MHz | tt | shift_pct 0.0003 %, refires 0 |
| emi, fin = 100 MHz | tt | shift_pct 0.0014 %, refires 0 |
| startup, 5 us and 1 ms ramps | tt | vref_v 1.2008 V, 1.2008 V |
| stb with tests/faults/miller_switch_phase.patch applied to a copy | ff_hot | pm_deg -31.8 deg (1 pF), -41.3 deg (10 pF), row missed |
| the same, from sweeps/hantrim_crossings.toml | ff_hot_low | pm_deg -25.9 deg (1 pF), -37.9 deg (10 pF), row missed |

The fault patch still applies with patch -p1, 10 lines lower than its hunk header says. The emi, startup and wake checks ran at the corners listed only, and emi at 1 GHz was not run.

The wake at ss_cold on commit 3798582 gave wake_us 12.78 us. VREF now moves by slightly more than 1 mV when CAL falls, so the last 1 mV crossing comes after the loop closes. That is still well inside 25 us.

The VBC leg of hantrim_bias takes its ripple from VDDA through its 2 MOhm floor and from G2 through the copy of MP_OUT. A quieter VBC would also remove the injection, without the filter in the op-amp.
