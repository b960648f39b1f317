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

## Outcome

The design keeps attempt 8, with two replica units, XMtie at w=4, Cfd at 0.72 pF and Cfs at 1 pF. VREF stays under 1.26 V at tt and ss_cold in the wake bench and at ss_cold in the wake_slow bench (1.2016 V on commit 3ebb81c, whose start-up differs only in Cfs). VALID at ss_cold comes at 25.60 us, against 25.85 us on ed8ce3b, so valid_time is still missed there by 0.6 us.

The EN wake had its own fault in the same block. In power-down A was held at VSSA, which reads as a live core, and DONE rose 1 us after EN. A is now held at VDDA (XMaset), as described in bias-idac-settling.md.

## Open

At ff_hot VREF peaks at 1.3504 V (attempt 8), against 1.2528 V with the narrow tie and the 1 pF filters. The floor current that follows VDDA is the cause at both ends: it is below the working current at ss_cold, where a soft tie lets the first stage pull G2 away, and above it at ff_hot, where a stiff tie holds MP_OUT high. At ss_cold VALID waits for DONE, which rises about 2.3 us after VBG passes the core-alive trip, and the DONE filter cannot be shortened further without releasing the floor on the tail of the 5 us ramp at tt. A floor current that does not depend on the supply is the next step for both, for example a sink set by a threshold over a resistor and released at DONE like the present one.

## Settle after READY

The FSM waited 16 clocks after READY with the loop closed, so the hold capacitor would capture G2 at its working point after the overshoot of the first build. The wait is now 8 clocks (SETTLE_LAST in rtl/hantrim_cal.sv), which brings VALID 1 us earlier. The wake bench on the schematic then gave VALID at 21.35, 24.60 and 19.10 us at tt, ss_cold and ff_hot, VREF within 0.21 mV of its final value when VALID rose, codes 32, 31 and 31, and the EN wake at ss_cold 1.2012 V at code 31 for both EN-low times (`signoff sim`, commit after c51a2c9 with this change). The shorter wait does not leave the loop settled everywhere when CAL rises: at ff_hot VREF is still 17 mV below its final value then, and at ss_hot_low it is still 127 mV above it (doc/failures/cal-hold-droop-hot.md).
