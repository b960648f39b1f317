# Start-up floor and its release

## Symptom

The G2 pull-down of the first build held MP_OUT at full drive until DONE, and VREF peaked at 1.528 V in the wake bench at tt. It was replaced by a floor: while the start-up is active, G2 is tied to a diode-connected replica of two MP_OUT units fed with about 1.8 uA through Rsink, so MP_OUT runs near its working current. Three ways of releasing the floor were run in the wake bench on the schematic.

The runs were made on the working tree ahead of commit 2a5d98b, with Rsink at 0.7 MOhm and without the KR clamp described below.

| Release | Peak of VREF, tt | Result |
|---------|------------------|--------|
| floor released at the unfiltered core-alive sense (BD) | 1.268 V | overshoot above 1.26 V |
| as above, four replica units at 3.6 uA | 1.273 V | overshoot above 1.26 V |
| Rsink released at BD, replica tied until DONE | 0.995 V | no DONE, the core hunts near 1.0 V |
| floor held until DONE | 1.2068 V, equal to the final value | kept |

## Cause

The core-alive sense trips when VBG passes about 1.0 V, while VBG is still charging the 10 pF on VREF from the floor current. Once the floor lets go, the first stage sees a large error and pulls G2 50 to 70 mV below its working point within 0.25 us. MP_OUT then carries several times its working current, and VBG reaches 1.33 V before the loop turns it round. With only the sink released at BD, the replica takes all that the first stage pulls, MP_OUT stays below the current that holds VBG above the trip, and BD toggles with no hysteresis, so DONE never rises.

A second fault showed on the 5 us ramp. The sense chain is several MOhm with its own capacitance, so node A lags VDDA during the ramp and BD reads a dead core as alive between 1.0 and 1.45 V of supply. At ff_hot that lasted long enough for the filter, and DONE rose at 3.5 us with VBG at 0.58 V. The floor then let go during the ramp and VREF peaked at 1.396 V.

## Fix

The floor is held while PD is high, which is until DONE, and released with the filtered signal. Because it is a floor and not a pull-down, the loop regulates above it through the filter time, and VBG approaches its final value from below. A capacitor of about 100 fF from VDDA to A makes A follow the ramp, so BD no longer reads a dead core as alive on the supply ramp. Rsink was lowered from 0.7 to 0.56 MOhm, because at 0.7 MOhm the floor at ss_cold (1.62 V, high resistors) held MP_OUT near 0.7 of its working current, the wake took until 26.4 us to assert VALID and the wake by EN took 29.1 us.

After DONE the replica is cut from VDDA and KR is taken to VSSA. With KR left near VDDA, the lvt tie leaked into G2 at ff_hot and VREF sagged 80 mV during the search, while G2 sat on its hold capacitor.

## Results

The peaks from the wake bench on the schematic, on commit 2744492 (Rsink at 0.56 MOhm), are given in the table below. The search still depends on how far the DAC reference has settled (bias-idac-settling.md), so the code at tt moved from 29 to 27 between a run without and a run with the KR clamp.

| Corner | vref_peak_v | Final VREF | Code | valid_us |
|--------|-------------|------------|------|----------|
| tt | 1.2191 V | 1.2108 V | 27 | 21.48 |
| ss_cold | 1.2723 V | 1.2167 V | 23 | 24.85 |
| ff_hot | 1.2566 V | 1.2039 V | 29 | 19.85 |

The row holds at tt and ff_hot. At ff_hot the peak falls during the ramp, because DONE rises at VDDA near 1.58 V and the loop lags the rest of the ramp.

## After the merge with the op-amp filters

The merge at ed8ce3b added a 98 kOhm and 1 pF filter on the op-amp's cascode gate, which lags VBC during the start-up. On that commit the wake bench on the schematic gave the peaks below, and VALID at ss_cold came 0.85 us past the valid_time row.

| Corner | vref_peak_v | valid_us |
|--------|-------------|----------|
| tt | 1.2711 V | 22.35 |
| ss_cold | 1.3576 V | 25.85 |
| ff_hot | 1.2528 V | 20.10 |

At ss_cold G2 sat on the floor 0.724 V below VDDA, within 5 mV of its working point, until VBG passed about 0.95 V. The first stage then pulled G2 80 mV lower through the replica and the tie, and VBG reached 1.42 V. Part of that drop is across XMtie, which at w=1 passes the first stage's pull of about 2 uA.

## Attempts on the floor

Each attempt was run in the wake bench on the schematic, on the working tree ahead of the commit that follows this note. The DONE filter is Rfd with Cfd and the SUPOK filter is Rfs with Cfs.

| Attempt | Change from ed8ce3b | tt peak | ss_cold peak, valid_us | ff_hot peak |
|---------|---------------------|---------|------------------------|-------------|
| 1 | eight replica units, Rsink 0.14 MOhm | | 1.2928 V, 25.73 | |
| 2 | as 1, XMtie w=4 | | 1.2032 V, 25.60 | |
| 3 | as 2, Rsink 0.125 MOhm, Cfd and Cfs 0.5 pF | 1.572 V | 1.2349 V, 23.85 | |
| 4 | as 3, Cfd 1 pF | 1.3591 V | 1.2443 V, 24.48 | 1.3986 V |
| 5 | four units, Rsink 0.33 MOhm, XMtie w=4, Cfs 0.5 pF | | 1.2051 V, 25.98 | |
| 6 | two units, Rsink 0.56 MOhm, XMtie w=4, Cfs 0.5 pF | 1.2198 V | 1.2433 V, 25.35 | |
| 7 | as 6, Cfd 0.72 pF | 1.2169 V | 1.2433 V, 24.98 | 1.3896 V |
| 8 | as 7, Cfs back to 1 pF | 1.2511 V | 1.2426 V, 25.60 | 1.3504 V |

A stiff floor removes the pull at ss_cold but holds MP_OUT at the floor current wherever that current is above the working point. The floor current is (VDDA - Vsg)/Rsink, and at ff_hot (1.98 V, low resistors) it is well above the working current, so with the wide tie the first stage can no longer lift G2 and VBG runs high until DONE. In attempt 3 DONE rose at 4.75 us on the tail of the 5 us ramp at tt, the floor let go while VDDA was still rising and VREF peaked at 1.572 V, so Cfd stays at 0.72 pF or more. Halving Cfs looked safe because SUPOK is gated by DONE, but with attempt 7 the detect bench at tt read supok_up_v at 1.350 V against at least 1.50 V, so attempt 8 restores it and the detect bench reads 1.551 V again.

## Outcome of attempts 1 to 8

Attempt 8 was kept until commit 423c82e, with two replica units, XMtie at w=4, Cfd at 0.72 pF and Cfs at 1 pF. VREF stayed under 1.26 V at tt and ss_cold in the wake bench and at ss_cold in the wake_slow bench (1.2016 V on commit 3ebb81c, whose start-up differs only in Cfs). VALID at ss_cold came at 25.60 us, against 25.85 us on ed8ce3b, so valid_time was still missed there by 0.6 us until the shorter settle (last section).

The EN wake had its own fault in the same block. In power-down A was held at VSSA, which reads as a live core, and DONE rose 1 us after EN. A is now held at VDDA (XMaset), as described in bias-idac-settling.md.

## Left open by attempt 8

At ff_hot VREF peaked at 1.3504 V (attempt 8), against 1.2528 V with the narrow tie and the 1 pF filters. The floor current that follows VDDA was taken as the cause at both ends: it is below the working current at ss_cold, where a soft tie lets the first stage pull G2 away, and above it at ff_hot, where a stiff tie holds MP_OUT high. At ss_cold VALID waits for DONE, which rises about 2.3 us after VBG passes the core-alive trip, and the DONE filter cannot be shortened further without releasing the floor on the tail of the 5 us ramp at tt. A floor current that does not depend on the supply is the next step for both, for example a sink set by a threshold over a resistor and released at DONE like the present one.

## Release at the hot corners

The wake decks that `signoff sim` wrote on e73b9b0 were run again in ngspice with more nodes and device currents saved (leaves extracted). They show that at 110 C the floor was let go long before VBG was near its final value, and that the overshoot came after the release.

| Corner | VBG when DONE rose | MP_OUT before DONE | MP_OUT peak after DONE | Working MP_OUT |
|--------|--------------------|--------------------|------------------------|----------------|
| ss_hot_low | 0.76 V | 7.5 uA | 20.7 uA | 8.2 uA |
| ff_hot | 1.05 V | 13.1 uA | 18.0 uA | 10.8 uA |
| ss_cold | 1.23 V | 5.8 uA | 6.4 uA | 6.4 uA |

MD, at w=2 and l=1 in weak inversion, already conducted about 50 nA at 110 C with VBG at 0.25 V. At ss_hot_low A was therefore low enough for BD to sit above half of VDDA from 3.8 us, while VDDA was still ramping, and BD read the core as alive. After the release the first stage saw a large error, and its tail, a copy of MP_OUT's current through VBN, grew from 0.9 to 7.4 uA while it pulled G2 180 mV below the floor. VBG reached 1.52 V. At ff_hot BD passed half of VDDA at 3.6 us with VBG at 0.70 V.

Under the floor MP_OUT carries four times the replica current. With the first stage idle, VBG settles, once the 10 pF on VREF has charged, where the core draws that current, so a floor at the working current brings VBG to its final value by itself. A release after VBG has got there leaves the first stage little to correct.

## Supply-independent floor and a later release

The floor current now comes from a beta multiplier in weak inversion (XMfp1 to XMfn9, XRfb), which gives n Vt ln(8) over res_high_po and so follows the core's own PTAT current without depending on VDDA. XMsink copies it into the replica. The multiplier hangs from RS, so it is cut at release and in power-down, and XMfk starts it until FU follows RS. In the probed decks of attempts 12 and 13, whose floor is that of attempt 16, MP_OUT carried 6.0 uA at ss_cold (0.94 of its working current) and 11.9 uA at ff_hot (1.10) on the floor with the first stage idle.

The core-alive sense uses MD as nfet_01v8_lvt at w=0.42 and l=20, near its zero-TC current at the trip, with Rdeg at 1.4 MOhm. A DC sweep of the sense chain, MD, Rdeg and the NOR alone, with BD loaded by 2 MOhm (a deck outside the repository), put the rising trip between 0.94 V (ff_hot_low) and 1.11 V (ss_rc_low), against 0.85 to 1.06 V before, and the leakage at 110 C no longer reads a dead core as alive.

The floor is released at DL, which is DONE through 2 MOhm and 1.6 pF and two inverters, 1.2 to 2.4 us after DONE over the corners and crossings of the runs below. KR is taken to VSSA by a long device gated by PDB, with an EN switch in series so that KR still floats in power-down. Gated by DL, a short device would pull G2 through XMtie for the two gate delays before XMtie opens. Cfd went from 0.72 to 0.4 pF to recover the time that the later trip costs at ss_cold.

## Attempts 9 to 16

Each attempt was run with `signoff sim` in the wake bench (leaves extracted), on the working tree ahead of e73b9b0; ss_hot_low comes from sweeps/hantrim_crossings.toml. Each cell gives vref_peak_v, valid_us, the final VREF and the code.

| Attempt | Change | ff_hot | ss_cold | other |
|---------|--------|--------|---------|-------|
| 9 | MD nfet_01v8_lvt w=0.42 l=20, Rdeg 1.8 MOhm, resistor floor | 1.344 V, 19.85, 1.1997 V, 31 | | ss_hot_low 1.2011 V, 23.48, 1.2011 V, 31 |
| 10 | as 9, beta multiplier floor, release 0.7 us after DONE, KR cleared at DL | 1.326 V, 19.35, 1.1997 V, 31 | 1.2397 V, 26.60, 1.2012 V, 31 | |
| 11 | as 10, lvt pfets in the alive NOR, Rdeg 2 MOhm, KR cleared at PDB | 1.6164 V, 20.73, 1.1977 V, 32 | 1.2318 V, 26.35, 1.2318 V, 15 | |
| 12 | as 10, Rdeg 1.4 MOhm, lvt XMfk, KR cleared at PDB by a long device | 1.2797 V, 18.98, 1.1997 V, 31 | 1.2448 V, 25.23, 1.2012 V, 31 | |
| 13 | as 12, Cfd 0.5 pF, release 1.4 us after DONE | 1.2775 V, 18.73, 1.1997 V, 31 | 1.2448 V, 24.85, 1.2012 V, 31 | tt 1.2038 V, 21.60, 1.2028 V, 31 |
| 14 | as 13, XCa 50 fF, Cdl 1.4 pF | 1.3685 V, 18.23, 1.1977 V, 32 | 1.2448 V, 24.73, 1.2012 V, 31 | |
| 15 | as 14, XCa back to 100 fF | 1.2521 V, 18.73, 1.1977 V, 32 | 1.2448 V, 24.85, 1.2012 V, 31 | |
| 16 | as 15, Cfd 0.4 pF, Cdl 1.6 pF | 1.2444 V, 18.60, 1.1977 V, 32 | 1.2448 V, 24.73, 1.2012 V, 31 | |

With lvt pfets in the NOR (attempt 11), BD switched at so small a drop of A that DONE rose on the ramp with VBG near 0 V, so the FSM calibrated a dead core at ss_cold. With XCa halved (attempt 14), A lagged the ramp again and DONE rose at ff_hot with VBG at 0.70 V. The release then came while the ramp was still running, G2 was pulled 27 mV past its working point, and CAL held it there, so VREF rose to 1.368 V during the search. Releasing at DONE or up to 1 us later (attempts 9, 10, 12 and 13) let go on the tail of the ramp at ff_hot, while VBG was still rising and the tail current still growing. The mirror of the first stage lags that growth, so the first stage pulled G2 down by 10 to 20 mV even with VBG already at its final value.

## Results on 423c82e

Attempt 16 is commit 423c82e, and later commits change only comments and documents. The wake bench gave the figures below with `signoff sim` (leaves extracted), at the three corners of signoff/hantrim.toml and at the crossings of sweeps/hantrim_crossings.toml. The last column is the peak before the change, from `signoff sim` on e73b9b0 at the three corners and ss_hot_low, and from `make crossings` on 7edd16f, whose circuits are the same, at the other crossings.

| Corner | vref_peak_v | valid_us | Final VREF | Code | Peak before |
|--------|-------------|----------|------------|------|-------------|
| tt | 1.2060 V | 21.48 | 1.2028 V | 31 | 1.251 V |
| ss_cold | 1.2448 V | 24.73 | 1.2012 V | 31 | 1.243 V |
| ff_hot | 1.2444 V | 18.60 | 1.1977 V | 32 | 1.350 V |
| ss_hot_low | 1.1992 V | 20.10 | 1.1992 V | 32 | 1.461 V |
| ff_cold_high | 1.2327 V | 20.48 | 1.1997 V | 31 | 1.299 V |
| ss_rc_low | 1.2797 V | 20.98 | 1.2032 V | 31 | 1.276 V |
| ff_rc_high | 1.2008 V | 21.73 | 1.2008 V | 32 | 1.302 V |
| ff_hot_low | 1.2343 V | 19.10 | 1.1975 V | 32 | 1.328 V |

On the same commit the other benches of the block gave the figures below (`signoff sim`, leaves extracted). The powerdown bench was not run at tt. The stb and psrr benches at ff_hot and ss_cold gave phase margins of 65.2 and 63.0 deg and 75.9 and 76.0 deg, as in the CI run of 3f83ddc, and PSRR of 37.4 and 37.0 dB, 0.1 dB above it.

| Bench | tt | ff_hot | ss_cold |
|-------|----|--------|---------|
| wake_slow, vref_v and vref_peak_v | 1.2028 V, 1.2032 V | 1.2018 V, 1.2021 V | 1.2012 V, 1.2016 V |
| enwake, wake_us at EN low 2 us and 20 us | 11.04, 12.07 us | 16.25, 16.76 us | 14.09, 17.26 us |
| enwake, vref_v | 1.2028 V | 1.1998 V | 1.1993 V |
| detect, supok_up_v and done_refires | 1.5347 V, 0 | 1.5235 V, 0 | 1.5368 V, 0 |
| startup, vref_v at 5 us and 1 ms | 1.2008 V | 1.1977 V | 1.1993 V |
| powerdown, ipd_na | | 121.9 nA | 0.68 nA |

The peak now stays under 1.26 V at every corner of the specification and at four of the five crossings. VALID at ss_cold comes 0.13 us later than on e73b9b0 (24.60 us), because VBG starts to rise about 0.25 us later on the ramp than with the resistor floor. At ff_hot and ss_cold the wake by EN is 1.2 to 2.6 us slower than in the CI run of 3f83ddc, by the release delay, and the power-down current at ff_hot rose from 110 to 122 nA.

At ss_rc_low the peak of 1.2797 V comes before DONE. The first stage pulls G2 about 60 mV below the floor through XMtie, and MP_OUT carries four times the current that it pulls through the replica, as at ss_cold in attempts 1 to 8.

Attempt 17 cut that gain with four replica units and XMsink at w=16, which keeps the floor voltage on G2. It was run only in ngspice, on the wake decks that `signoff sim` wrote for 423c82e with the start-up subcircuit replaced (leaves extracted). The peak fell to 1.2053 V at ss_cold with VALID at 24.23 us, to 1.2333 V at ss_rc_low and to 1.2083 V at tt, but rose to 1.354 V at ff_hot. There the stiffer floor, 1.10 of the working current, held VBG above its final value, and CAL caught G2 24 mV past its working point, so VREF climbed during the search. It was not kept. It would need a floor nearer 1.0 of the working current at ff_hot.

The release now comes 0.3 to 0.9 us before CAL rises (0.34 us at ss_hot_low). When CAL rose, VREF was between 34 mV below (ss_hot_low) and 46 mV above (ff_hot) its final value, and it moved by at most 39 mV (ff_cold_high) while CAL held G2, against the fall from 1.182 to 1.069 V at ff_hot on 49dde4e (doc/failures/cal-hold-droop-hot.md). In the probed deck on e73b9b0, G2 stayed 0.377 V below VDDA through that CAL, 24 mV short of its working point, so the fall was the core settling to the current held at the end of the start-up transient and not a drift of G2.

## Settle after READY

The FSM waited 16 clocks after READY with the loop closed, so the hold capacitor would capture G2 at its working point after the overshoot of the first build. The wait is now 8 clocks (SETTLE_LAST in rtl/hantrim_cal.sv), which brings VALID 1 us earlier. The wake bench on the schematic then gave VALID at 21.35, 24.60 and 19.10 us at tt, ss_cold and ff_hot, VREF within 0.21 mV of its final value when VALID rose, codes 32, 31 and 31, and the EN wake at ss_cold 1.2012 V at code 31 for both EN-low times (`signoff sim`, commit after c51a2c9 with this change). The shorter wait does not leave the loop settled everywhere when CAL rises: at ff_hot VREF is still 17 mV below its final value then, and at ss_hot_low it is still 127 mV above it (doc/failures/cal-hold-droop-hot.md).

The settle is now 32 clocks and the hold after CAL 32 clocks (doc/failures/cal-hold-droop-hot.md), so the loop is settled when CAL rises at every corner run.

## On the merged design

On 977ff53 (this floor, the hold repair of hantrim_opamp and the enlarged pnp and resistor arrays, leaves extracted) the wake bench gave a peak of 1.2067, 1.2359 and 1.2327 V at tt, ss_cold and ff_hot, with VALID at 19.85, 23.23 and 16.73 us.

## Faded floor and tail bound

The cut at DL is replaced by a fade. XMtie is driven by FADE, which XMfr holds just under the tie's turn-off point until DONE and a copy of the multiplier current then raises at a controlled slope. The replica, the multiplier and the tail bound are cut at DLS, 3.6 to 4.8 us after DONE, when FADE is also lifted to VDDA. The replica is five MP_OUT units fed by two multiplier units, and the op-amp tail is bounded at the multiplier current in the VBN leg. The reasons, the attempts and the figures are in doc/failures/wake-peak-under-injection.md.
