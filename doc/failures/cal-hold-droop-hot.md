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

Leakage into the held G2 is not the cause. The loop was opened while it was still ringing after the start-up peak, so the hold capacitor captured G2 away from its working point and the core then settled, open loop, to the current of that G2.

The wake bench at ff_hot was repeated on e73b9b0 (circuits of 49dde4e, leaves extracted) with G2 saved. G2 was 1.6033 V when CAL rose, 23 mV above its final 1.5798 V, and it moved by less than 0.1 mV during the whole search. VREF fell with the core's own time constant, about 1 us, towards the level that the held MP_OUT current gives. G2 had peaked at 1.608 V at 6.2 us while the loop pulled VREF back from its 1.350 V start-up peak at 5.4 us. READY came at about the time of that peak, so CAL rose 1.1 us after it.

A transient deck in build/ started the macro at its settled operating point at ff_hot (same netlists, leaves extracted) and held CAL high for 3.6 us. It measured the following:

- G2 stepped 0.84 mV when CAL rose and then stayed within 0.01 mV, and VREF sagged 5.2 mV from that step alone.
- The currents into G2 averaged over the hold were 5.6 pA through the open G1-G2 switch, 2.7 pA through XPG2 in hantrim_bias, 6.9 pA through XMtie in hantrim_startup and 0.9 pA in the hold capacitor. Together they move 2 pF by about 20 uV in 3.6 us.
- The same step was 0.21 mV at tt and -0.19 mV at ss_cold. It is the channel charge of the G1-G2 switch, mostly the pfet when G2 sits near VDDA and the nfet when G2 is low.

The ringing comes from the loop's small gain margin at 110 C. The stb deck, with the loop gain written out, gave the margins below at 10 pF. MP_OUT's copies in hantrim_bias make VBN and VBC follow G2. The tail and the cascode gates then feed G2 back into G1 through both sides of the pair, and above the pole of the slow 800 um2 mirror the two sides no longer cancel. The mirror pole drops with gm/I at 110 C while the crossover rises with the ff devices, so the margin is smallest at ff_hot.

| Loop at ff_hot, 10 pF | Gain margin | Phase -180 deg at | Crossover |
|-----------------------|-------------|-------------------|-----------|
| 2 pF hold (tt 11.9 dB, ss_cold 15.7 dB) | 7.4 dB | 434 kHz | 197 kHz |
| bias copies of G2 cut for AC (ideal L and C) | 20.5 dB | 628 kHz | 104 kHz |
| tail gate alone filtered (ideal R and C) | 17.4 dB | 652 kHz | 134 kHz |
| cascode gate alone filtered (ideal R and C) | 15.4 dB | 545 kHz | 127 kHz |
| mirror cut to 6.25 um2 a unit | 23.1 dB | 1.11 MHz | 127 kHz |
| 4 pF hold | 12.4 dB | 418 kHz | 134 kHz |
| 2 pF hold through 100 kOhm (ideal R) | 11.0 dB | 570 kHz | 185 kHz |

The rows between the first and the last two are diagnostic variants in copies of the deck and are not part of the design. With 2 pF and a longer settle, G2 in the wake at ff_hot came within 2 mV of its working point only about 5.5 us after READY.

## Attempts

Attempts 1 to 3 were run in copies of the wake deck in build/ (leaves extracted, working tree ahead of e73b9b0), with the sequencer built with the settle and hold lengths given. Attempts 4 and 5 were run with `signoff sim` on their commits (leaves extracted). The table gives VREF when CAL rises, the lowest VREF during CAL, the final VREF, the code and valid_us. During CAL VREF stays at the level that the loop reached with the mid code 32, and each code moves VREF by about 2 mV, so VREF during CAL differs from the final VREF by up to 4 mV even with a correct hold.

| Attempt | Corner | CAL rises | Lowest in CAL | Final | Code | valid_us |
|---------|--------|-----------|---------------|-------|------|----------|
| 1: switch dummies, 2 pF, settle 40, hold 40 | ff_hot | 1.2000 V | 1.2000 V (highest 1.2149 V) | 1.1998 V | 31 | 19.10 |
| 2: as 1, tail gate filtered by 1 MOhm and 1 pF | ff_hot | 1.1996 V | 1.1950 V | 1.2018 V | 30 | 18.98 |
| 2 | ss_cold | 1.1991 V | 1.1991 V | 1.2012 V | 31 | 29.23 |
| 3: switch dummies, 4 pF, settle 40, hold 40 | ff_hot | 1.1985 V | 1.1954 V | 1.1998 V | 31 | 19.60 |
| 3 | tt | 1.2010 V | 1.2006 V | 1.2028 V | 31 | 21.98 |
| 3 | ss_cold | 1.1979 V | 1.1976 V | 1.2012 V | 31 | 25.48 |
| 4: switch dummies, 4 pF, settle 32, hold 32 (a584a1a) | ff_hot | 1.2016 V | 1.1998 V | 1.1998 V | 31 | 17.60 |
| 4 | ss_cold | 1.1984 V | 1.1975 V | 1.2012 V | 31 | 23.48 |

Attempt 1 held G2 correctly, but at ff_hot the loop still rang when CAL rose, and VREF rose 15 mV during the search. Attempt 2 raised the gain margin and kept the bandwidth, but the filter changes the start-up: the peak was 1.313 V at tt and 1.413 V at ss_cold, READY came 4.6 us later at ss_cold and valid_time was missed. With 0.5 MOhm the peak at ff_hot was 1.501 V. Attempt 3 settles well, but the larger hold capacitor delays READY at ss_cold by 0.9 us, so a settle and a hold of 40 clocks each missed valid_time. Attempt 4 (`signoff sim` on a584a1a) held VREF within 1.8 mV during the search at tt, ss_cold, ff_hot and the five crossings, but the slower start-up made the detect bench at tt read SUPOK rising at 1.351 V. Attempt 5 (3c746ce) put the 2 pF back behind a 98 kOhm res_high_po with its body on VSSA. The detect bench at tt again read 1.350 V, and psrr fell to 31.2 dB at ff_hot and 26.5 dB at ff_hot_low, because the resistor's capacitance to VSSA refers G2 partly to ground.

## Fix

The fix has three parts.

- The 2 pF hold capacitor reaches G2 through one 98 kOhm res_high_po segment whose body is on VDDA. The zero near 0.8 MHz raises the gain margin at ff_hot from 7.4 to 11.0 dB (16.9 dB at tt) without lowering the crossover, so the start-up keeps its speed.
- Two dummies of half the switch size, with source and drain on G2 and the opposite phase on the gate, take back the switch's charge. In the hold deck from the settled point (2 pF directly on G2) the step on G2 fell to 0.05, -0.01 and -0.01 mV at ff_hot, tt and ss_cold, and VREF moved by 0.29, 0.18 and 0.07 mV during the hold.
- The sequencer settles for 32 clocks after READY instead of 8, and holds for 32 clocks after CAL falls instead of 72, so VALID comes about 2 us earlier than before at tt, ss_cold and ff_hot.

## Results

The wake bench was run with `signoff sim` on d680987 (leaves extracted), with the crossings from sweeps/hantrim_crossings.toml.

| Corner | CAL | CAL rises | Lowest in CAL | Final | Code | valid_us | wake_us | Peak |
|--------|-----|-----------|---------------|-------|------|----------|---------|------|
| tt | 11.73 to 15.35 us | 1.2013 V | 1.2007 V | 1.2028 V | 31 | 19.35 | 16.81 | 1.240 V |
| ss_cold | 15.10 to 18.73 us | 1.1985 V | 1.1985 V | 1.2012 V | 31 | 22.73 | 19.73 | 1.230 V |
| ff_hot | 9.48 to 13.10 us | 1.1980 V | 1.1975 V | 1.1998 V | 31 | 17.10 | 14.66 | 1.311 V |
| ff_hot_low | 9.85 to 13.48 us | 1.1974 V | 1.1954 V | 1.2016 V | 30 | 17.48 | 15.09 | 1.297 V |
| ss_hot_low | 14.10 to 17.73 us | 1.2007 V | 1.1991 V | 1.2011 V | 31 | 21.73 | 20.10 | 1.438 V |
| ff_rc_high | 11.98 to 15.60 us | 1.2028 V | 1.2007 V | 1.2027 V | 31 | 19.60 | 17.75 | 1.273 V |
| ff_cold_high | 10.73 to 14.35 us | 1.1980 V | 1.1975 V | 1.1997 V | 31 | 18.35 | 15.47 | 1.299 V |
| ss_rc_low | 11.48 to 15.10 us | 1.2009 V | 1.2007 V | 1.2032 V | 31 | 19.10 | 16.24 | 1.267 V |

VREF moves by at most 2.1 mV during the search (ff_rc_high), against 113 mV at ff_hot before, and each run makes a single search. valid_err_mv is at most 0.37 mV (ss_hot_low). The peak at ss_hot_low (7.0 us) comes from the start-up before CAL. The calibrated code at tt changed from 32 to 31, because the search now runs at the working point.

The other rows of the op-amp were run with `signoff sim` on d680987 (leaves extracted), except where a commit is named.

| Bench | tt | ss_cold | ff_hot |
|-------|----|---------|--------|
| stb, pm_deg at 1 pF and 10 pF | 74.2, 75.8 deg | 78.0, 78.8 deg | 68.1, 69.9 deg |
| psrr, psrr_db | 37.1 dB | 34.8 dB | 33.8 dB |
| balance, vd_pct_1g | 0.068 % | 0.076 % | 0.065 % |
| detect, supok_up_v | 1.551 V | 1.551 V | 1.545 V |
| noise, vn_1hz_uv and vn_0p1_10hz_uv | 45.5 uV/rtHz, 98.6 uVrms (3c746ce) | | 46.9 uV/rtHz, 101.6 uVrms |

The psrr bench gave 28.0 dB at ff_hot_low and 30.0 dB at ss_rc_low. The cmp bench at tt gave cmp_p1 1, cmp_m1 0, cmp_p1_noisy 1, cmp_m1_noisy 1 and a quiet threshold of -0.47 step, as before. The cosim bench gives rerun_ok and restarts_ok 1 after its time windows were moved to the new settle and hold lengths. On attempt 4 the enwake bench at ff_hot read IDAC 0.94 mV below its final value when CAL rose, against 8.65 mV on c51a2c9, and emi at 1 GHz at ff_hot gave a shift of 0.025 %. The emi, trim, tc, wake_noisy and wake_slow benches were not run on d680987.

## Supply-good detector

The supply-good threshold at tt sits close to a race. In the threshold run of the detect bench VDDA stays at 1.35 V from 5 to 10 us. DONE rises near 10 us while VBG is still about 1.11 V and rising, so TS (0.80 of VDDA, 1.08 V) is above the filtered VBG for about 1 us and SUPOK pulses high. Attempt 4 slowed the rise of VBG after DONE (1.142 V at 10.5 us, against 1.205 V on e73b9b0), attempts 4 and 5 both read 1.35 V, and the present design reads 1.551 V. The same race is the likely cause of the 1.350 V reading at ff_rc_high. With Cfs in hantrim_startup raised from 1 pF to 2 pF (w=31 l=31) in a copy of the netlist, the detect bench read 1.553 V at tt with attempt 4 and with attempt 5, 1.552 V at ff_rc_high with attempt 4, and the wake at ss_cold gave valid_us 23.98 with attempt 5 (24.73 us with attempt 4). This change is proposed for hantrim_startup, which was not edited.

## With the new start-up floor and the larger core arrays

On 977ff53, which merges this repair with the beta-multiplier floor of hantrim_startup and the enlarged pnp and resistor arrays, the wake bench (`signoff sim signoff/hantrim.toml wake --corner tt,ss_cold,ff_hot`, leaves extracted) gave the figures below. The Cfs change proposed above was not made, and the detect bench on the same commit read supok_up_v at 1.534, 1.537 and 1.520 V at tt, ss_cold and ff_hot.

| Corner | VREF when CAL rises | Lowest VREF during CAL | Final VREF | valid_us |
|--------|--------------------|------------------------|------------|----------|
| tt | 1.2003 V | 1.1997 V | 1.2021 V | 19.85 |
| ss_cold | 1.1972 V | 1.1972 V | 1.2014 V | 23.23 |
| ff_hot | 1.1973 V | 1.1918 V | 1.1969 V | 16.73 |
