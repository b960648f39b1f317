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

The floor tied G2 to a replica of two MP_OUT units, while the op-amp tail was two VBN units fed from a copy of G2. Each nA that the first stage pulled through the tie became 4 nA in MP_OUT, and the tail grew with it by 4 x 2/8, a loop of gain near 1. The first stage wound up while the floor held, and at the release G2 saw only its gate capacitance, because the 2 pF hold capacitor sat behind 98 kOhm. The ripple adds to that pull, which is why the noisy wakes peaked 40 to 70 mV above the quiet ones. The same pull overshot VREF to 1.28 V before DONE in the quiet wake at the crossing ss_rc_low.

## 3. Repair

The repair has three parts.

1. The tail is bounded independently of G2. The copy of G2 in the VBN leg (XPN in hantrim_bias) reaches the VBN diode through XLN, whose gate VBL is set in hantrim_startup by a replica of XLN stacked on a replica of the diode and fed by one MP_OUT unit copy of the floor multiplier. XLN saturates once the diode carries the multiplier current, so VBN, and with it the two tail units, cannot pass that level however far G2 is pulled. In settled operation XLN sits in triode under XPN's drain and costs the copy nothing. The multiplier is cut with the replica, and VBL is then taken to VDDA over about 1 us (XMbu into 2 pF), so XLN passes the copy in full.
2. The floor fades. XMtie is driven by FADE, DONE through 2 MOhm into 1.6 pF, so its drive falls over 1 to 2 us instead of being cut. The replica, the multiplier and the bound are cut about 2 us later (DLS), and FADE is then lifted to VDDA so no tie current is left when KR is cleared. The replica is five MP_OUT units fed by two multiplier units, so MP_OUT idles on the floor at 8/5 of the sink, below its working current, and the first stage's pull counts 8/5 and not 4 in MP_OUT.
3. The hold capacitor acts on G2 directly while the floor fades. XSCH, a pfet gated by FADE, shorts XRCH until XMtie turns off, and the loop then settles with its zero near 0.8 MHz, as in the stb and psrr benches.

The new nets change three port lists: VBL is added to hantrim_bias and hantrim_startup, and FADE to hantrim_startup and hantrim_opamp.

## 4. Attempts

Attempts 1 and 2 were run with `signoff sim signoff/hantrim.toml wake` (and sweeps/hantrim_crossings.toml for ss_rc_low) on the working tree ahead of f98c3f9, leaves extracted. Attempts 3 to 5 were run in ngspice on the wake decks that signoff wrote for attempt 2, with the circuits replaced (leaves extracted). Each cell gives vref_peak_v of the quiet wake, with valid_us or valid_err_mv where one of them missed or moved.

| Attempt | Change | tt | ss_cold | ff_hot | ss_rc_low |
|---------|--------|----|---------|--------|-----------|
| 1 | bound with XLN as a bias unit, floor fade on XMtie, hold capacitor directly on G2 without XRCH, two replica units | 1.2210 V | 1.2462 V | 1.7217 V, valid_err 2.86 mV | 1.2911 V |
| 2 | as 1, FADE lifted at the cut, XRCH back with the bypass XSCH | 1.2206 V | | 1.2786 V, valid_err 1.25 mV | |
| 3 | as 2, four replica units, two sink units | | | 1.3017 V | 1.2425 V |
| 4 | as 2, five replica units, two sink units | 1.2045 V | 1.2029 V, valid 24.10 us | 1.2071 V, valid_err 1.07 mV | |
| 5 | as 4, XLN and its replica at w=1 l=4, 2 pF on VBL | | | 1.2057 V, valid_err 0.42 mV | 1.2034 V |

In attempt 1 XMtie was still on at ff_hot when the cut cleared KR, because G2 sits 0.4 V under VDDA there and FADE had not yet passed G2 less a threshold. KR pulled G2 160 mV down and VBG rose to 1.75 V. With the hold capacitor directly on G2 the loop also rang at about 500 kHz for 8 us after CAL. An earlier run of attempt 1 named the bottom of the replica stack BS, the node of the supply-good NOR, and SUPOK waited for the cut. In attempt 2 the floor, at 1.10 of the working current at ff_hot, held VBG 80 mV high through the longer fade. Four replica units halve the pull's gain and cured ss_rc_low, but left the floor at ff_hot as high. With five units the floor sits at 0.77 to 0.88 of the working current, and the remaining miss at ff_hot came from the rise of VBL at the cut, 1.7 us before CAL: XLN's gate charge kicked VBN, the tail pulled G2 7 mV down and CAL held it there. A quarter of the gate area and twice the capacitance on VBL removed it.

## 5. Results

Attempt 5 is commit 563db81. The commits after it up to 1575cd8 change comments, documents and how the startup bench times DONE, so they carry the same circuits, and c5e2da3 lengthens three switches and lets VBL fall in power-down, for the power-down current (below). The figures below come from `signoff sim signoff/hantrim.toml BENCH --corner CORNER` (sweeps/hantrim_crossings.toml for ss_rc_low), leaves extracted, on the commit given in the last column. The wake_noisy runs were made one frequency at a time with `--at fin=1e7` or `--at fin=1e8`.

| Figure | tt | ss_cold | ff_hot | Before, CI run of 0d2c83e | Commit |
|--------|----|---------|--------|---------------------------|--------|
| wake.vref_peak_v | 1.2025 V | 1.2014 V | 1.2053 V | 1.212, 1.239, 1.236 V | c5e2da3 |
| wake.valid_us | 20.23 us | 24.23 us | 16.35 us | 19.9, 23.2, 17.0 us | c5e2da3 |
| wake.wake_us | 16.23 us | 21.27 us | 15.79 us | 17.4, 20.8, 16.7 us | c5e2da3 |
| wake.valid_err_mv | 0.08 mV | 0.00 mV | 0.26 mV | | c5e2da3 |
| wake_noisy.vref_peak_avg_v, 10 MHz | 1.2048 V | 1.2044 V | 1.2090 V | 1.283, 1.244, 1.307 V | 563db81 |
| wake_noisy.vref_peak_avg_v, 100 MHz | 1.2026 V | 1.2017 V | 1.2153 V | | 5901f49, 1575cd8, c5e2da3 |
| wake_noisy.shift_pct, 10 MHz and 100 MHz | 0.0014, 0.152 % | 0.159, 0.027 % | 0.0008, 0.178 % | at most 0.176 % | as the two rows above |
| startup.tail_peak_ratio, 5 us and 1 ms | 1.008, 1.066 | 1.000, 1.023 | 1.017, 1.122 | | c5e2da3 |
| startup.floor_ua, 5 us ramp | 3.78 uA | 2.71 uA | 4.49 uA | | c5e2da3 |
| stb.pm_deg, 1 pF and 10 pF | 68.9, 70.2 deg | 72.8, 73.4 deg | 62.8, 63.7 deg | the same | 5901f49 |
| psrr.psrr_db | 36.8 dB | 35.0 dB | 33.3 dB | 37.5, 35.2, 34.2 dB | 5901f49 |
| detect.supok_up_v, done_refires | 1.534 V, 0 | 1.537 V, 0 | 1.520 V, 0 | | 5901f49 |
| powerdown.ipd_na | | | 141.8 nA | 122 nA | c5e2da3 |
| enwake.wake_us, EN low 2 us and 20 us | 12.36, 14.00 us | 15.82, 18.51 us | 15.00, 15.73 us | | c5e2da3 |
| enwake.vref_v | 1.2021 V | 1.2014 V | 1.1969 V | | c5e2da3 |

At the crossing ss_rc_low the quiet wake peaks at 1.2035 V, with VALID at 20.10 us, against 1.282 V before. The trim code is 31 in every quiet wake.

The bound itself was shown in ngspice on the startup decks of 5901f49, with 6 uA pulled from G2 for 0.6 us between DONE and the cut (a probe source, not part of the design). G2 fell by 0.2 to 0.5 V and the tail rose to 1.29, 1.12 and 1.39 times its settled current at tt, ss_cold and ff_hot. The same pull after the cut, with XLN passing the copy in full, took the tail at tt to 3.4 times. The fade was read from the conductance of XMtie in the same decks without the probe source (c5e2da3). Its times after DONE are given below.

| Corner | Conductance at DONE | 90 % | 10 % | 1 % | Cut |
|--------|---------------------|------|------|-----|-----|
| tt      | 382 uS | 0.11 us | 1.64 us | 2.43 us | 4.41 us |
| ss_cold | 86 uS  | 0.04 us | 0.54 us | 0.92 us | 5.40 us |
| ff_hot  | 234 uS | 1.86 us | 19 % left at the cut | | 3.92 us |

The fade therefore lasts at least 1 us only at tt. XMtie turns off when FADE passes G2 less a threshold, and G2 sits 0.55 V under VDDA at ss_cold and 0.4 V under it at ff_hot, so the same RC ramp crosses that point within 0.5 us of DONE at ss_cold and has not finished at the cut at ff_hot. A ramp referred to G2 rather than to VSSA would make it the same at every corner, and was not tried.

VALID at ss_cold comes 1 us later than before, because the floor now holds MP_OUT at 0.69 of its working current there and the core-alive trip comes later. The cut falls 0.3 us before CAL at ss_cold, so VBL is still rising during the first clocks of the search. PSRR at 1 MHz lost 0.2 to 0.9 dB.

With XMdlu1 and XMdlu2 at L 0.15, the power-down current at ff_hot was 370 nA, because XMdlu2 holds the whole supply in power-down. At L 0.5 it is 141.8 nA, 20 nA above the figure before the repair.

On the 1 ms ramp DONE rises at a VDDA of 0.6 to 0.84 V at ff_hot and tt, before the multiplier has the headroom to run, so the startup bench reads a floor current near 0 and 0.066 uA there (2.06 uA at ss_cold), and the floor is cut before it has done anything. The core starts by itself on that ramp (VREF 1.1949 to 1.2001 V in the same runs), so the floor_current row holds the 5 us ramp only.

## 6. Fade at every corner

### 6.1 Failure

The floor must fade over at least 1 us at every corner, measured as the time for the conductance of XMtie to fall from 90 % to 10 % of its value at DONE. With FADE an RC ramp from DONE (2 MOhm, 1.6 pF) it took 1.53 us at tt and 0.50 us at ss_cold, and at ff_hot 19 % of the conductance was left at the cut.

### 6.2 Cause

XMtie turns off when FADE passes G2 less an lvt threshold. That point lies at 0.2 V of FADE at ss_cold (G2 at 0.91 V, a high threshold) and near 1.4 V at ff_hot (G2 at 1.58 V, a low threshold). A ramp referred to VSSA crossed it on its steep start at ss_cold and on its slow tail at ff_hot, and no RC constant served both before CAL.

### 6.3 Repair

The ramp now starts from the turn-off point of the tie and rises at a controlled slope.

1. Until DONE, XMfr, an lvt pfet diode from KR, holds FADE one threshold and a small overdrive under KR against 1/8 of the multiplier current (XMfpn, switched by XMfps). FADE follows G2 up the supply ramp, as the tie's turn-off point does.
2. From DONE, XMfq, one tenth of an MP_OUT unit fed from the multiplier, charges 2 pF on FADE at 0.05 V/us at ss_cold to 0.26 V/us at ff_hot.
3. The cut is timed from DONE (4 MOhm, 1.8 pF on DLS), because FADE now starts near VDDA/2 at ff_hot and a delay taken from FADE would cut at once. It lands 3.6 to 4.8 us after DONE.
4. XMfqc opens at the cut. Without it the lifted FADE fed RS backwards through XMfq, and 5 uA ran from VDDA through the replica into XMkclr at ff_hot (wake.idd_ua 29.66 uA against 24.54 uA before).
5. XMfrs, an nfet between XMfr and FADE gated by EN, opens XMfr in power-down. There XMtie is on, with FADE held at VSSA and G2 at VDDA, and without XMfrs G2 fed XMdlclr through XMtie and XMfr (powerdown.ipd_na 43390 nA at ff_hot, 141.6 nA with XMfrs).

The startup bench prints the fade as fade_us, and cut_margin_us from the 10 % point to the cut, on the 5 us ramp. It gives no fade figure when 10 % is not reached before the cut. The project row floor_fade holds fade_us at 1 us or more.

### 6.4 Attempts

Attempts 1 and 2 were run in ngspice on startup decks written by `signoff sim signoff/hantrim.toml startup --corner CORNER` on b6d984a, with the circuits of the working tree ahead of b6d984a (leaves extracted). Attempts 3 to 5 were run with `signoff sim signoff/hantrim.toml startup --corner CORNER` (leaves extracted), attempt 3 at ff_hot on ceb588d and at tt and ss_cold on the working tree ahead of b6d984a before XMfqc was added, which acts only after the cut. Each cell gives the fade time, 90 % to 10 % of the conductance at DONE.

| Attempt | Change | tt | ss_cold | ff_hot |
|---------|--------|----|---------|--------|
| 1 | ramp from XMfr (w=0.42 l=4) with XMfq into 2 pF, cut from DONE with 4 MOhm and 1.6 pF | | 3.09 us | not ended at the cut, 3.2 us after DONE |
| 2 | as 1, XMfr at l=1, 1.8 pF on DLS | 1.45 us | | 2.66 us |
| 3 | as 2, XMfqc | 1.46 us | 2.24 us | 2.66 us |
| 4 | as 3, a pfet switch gated by ENB between KR and XMfr | | | 1.91 us |
| 5 | as 3, the switch an nfet gated by EN between XMfr and FADE | see 6.5 | see 6.5 | see 6.5 |

Attempts 4 and 5 close the power-down path of item 5 above. In attempt 4 (commit 33d56e1) the pfet switch had only the 0.9 V of KR for its drive at ss_cold and starved XMfr, and the wake at ss_cold missed valid_after_settling (1.155 mV, wake_us 24.46 us). The nfet of attempt 5 sees FADE near VSSA at ss_cold and is fully on there. In attempt 1 XMfr held FADE 0.65 V under G2 at ff_hot, while the tie turns off at about 0.25 V, so the ramp spent its time before the fade. At l=1 XMfr holds FADE closer to the turn-off. Attempt 2 in the wake bench at ff_hot gave the 5 uA of supply current described above.

### 6.5 Results

The figures below come from `signoff sim signoff/hantrim.toml BENCH --corner CORNER` (sweeps/hantrim_crossings.toml for ss_rc_low) on 9838aec, leaves extracted. Detect at ss_cold and ff_hot ran on 33d56e1 and detect at tt on c576928, whose circuits differ from 9838aec only in XMfr's power-down path. enwake and wake_noisy were not run on this ramp.

| Figure | tt | ss_cold | ff_hot | ss_rc_low |
|--------|----|---------|--------|-----------|
| startup.fade_us | 1.47 us | 2.25 us | 2.69 us | |
| startup.cut_margin_us | 2.34 us | 2.41 us | 0.72 us | |
| Conductance of XMtie at DONE | 44 uS | 32 uS | 84 uS | |
| startup.floor_ua, 5 us ramp | 3.77 uA | 2.75 uA | 4.45 uA | |
| startup.tail_peak_ratio, 5 us and 1 ms | 1.081, 1.066 | 1.005, 1.023 | 1.037, 1.122 | |
| wake.vref_peak_v | 1.2031 V | 1.2019 V | 1.2074 V | 1.2242 V |
| wake.valid_us | 19.85 us | 23.85 us | 16.60 us | 19.73 us |
| wake.wake_us | 15.98 us | 22.49 us | 16.36 us | 16.87 us |
| wake.valid_err_mv | 0.11 mV | 0.22 mV | 0.55 mV | 0.05 mV |
| wake.idd_ua | 18.53 uA | 15.05 uA | 24.54 uA | |
| detect.supok_up_v, done_refires | 1.534 V, 0 | 1.537 V, 0 | 1.520 V, 0 | |
| powerdown.ipd_na | | | 141.6 nA | |

The conductance of XMtie at DONE is now 44 uS at tt against 382 uS with the ramp from VSSA, since FADE starts near the turn-off point. wake_us at ss_cold rose from 21.27 to 22.49 us, while VALID came 0.4 us earlier (23.85 us). The cut now lands 4.8 us after DONE at ss_cold, against 5.4 us before.

### 6.6 The 1 ms ramp

On the 1 ms ramp DONE rises at a VDDA of 0.6 to 0.84 V at tt and ff_hot, before the multiplier has headroom, so FG is low and neither XMfpn nor XMfq runs. FADE stays where XMfr left it, and the cut comes 3.6 to 4.8 us later with the supply still under 0.9 V, so the floor does nothing on that ramp (startup.floor_ua 0.13 uA at tt, 0.0002 uA at ff_hot, 2.06 uA at ss_cold). For the floor to act there, DONE would have to wait for the multiplier to run, for example for FU, which moves DONE on every ramp and was not tried. The core starts by itself on that ramp (startup.vref_v 1.1949 to 1.2001 V), and the startup bench gives no fade figure there.

### 6.7 Not kept with the DAC reference

The ramp of Section 6.3 was built beside the old DAC reference. Merged with the gm-tracking DAC reference and the standard-Vt headers on MP_OUT and its copies (`signoff sim signoff/hantrim.toml wake --corner ff_hot` on the merge of 4a93660 and the ramp, leaves extracted), the wake at ff_hot missed valid_after_settling with 1.718 mV and ended at code 30. The cut lands 3.6 us after DONE at ff_hot, about 2 us before CAL. VREF swung from -10 to +16 mV over the 1.5 us after the cut and was still ringing when CAL rose at 8.85 us, so the hold capacitor took G2 in mid-swing and VREF stood 23 mV low through the search. The new reference's copy of the first stage has its tail on VBN, which the released tail bound moves at the cut, and the IDAC loop answers over microseconds. The start-up of Section 3 (commit b6d984a) was therefore kept, and its figures on the merged circuits are in the README. The floor there fades over 1.53 us at tt and less at ss_cold and ff_hot, which stays listed in signoff/pending. A cut placed either well before the settle or after CAL, or a tail bound that is released without a step on VBN, was not tried.
