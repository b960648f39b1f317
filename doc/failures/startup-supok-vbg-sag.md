# SUPOK asserted at 1.35 V when VBG sagged

## Symptom

In the threshold run of the detect bench at tt, SUPOK rose as soon as VDDA reached 1.35 V, and supok_up_v printed 1.35 instead of about 1.53.

## Cause

The comparator asserts SUPOK when the tap TS (0.80 of VDDA) is above VBG. Whenever VBG sits below 0.80 of VDDA, the comparison reads as a good supply, whatever the supply is. In the bench the core stand-in regulated VBG at only 1.07 V, because its amplifier's tail was starved at a feedback tap of VBG/2, and 1.07 V is below 0.80 of 1.35 V. A second stand-in fault showed at ss_cold: its amplifier lost headroom below 1.56 V and held VBG near VDDA, so supok_up_v printed the stand-in's recovery point (1.567 V) rather than the detector's trip.

## Fix

The stand-in amplifier was given a feedback tap at 3/4 of VBG, four tail units and wider pair and mirror devices. It now regulates VBG from 1.35 V upwards at every corner, and the bench reads the detector's own trip. The block was not changed.

Note that the block relies on one property of the core. When the loop cannot hold its set point at low supply, the op-amp must drive G2 low, so that VBG stays above 0.80 of VDDA and SUPOK stays low. The macro's startup bench with a 1 ms ramp at ss_cold must confirm it.

## SUPOK at 1.35 V at ss_hot_low and ff_rc_high

### Symptom

The detect bench read supok_up_v at 1.350 V at ff_rc_high in `make crossings` on 7edd16f, and again at 1.3498 V with `signoff sim` on 423c82e (leaves extracted). On 977ff53 it read 1.350 V at ss_hot_low and ff_rc_high, and `signoff sim` on b7c4dba read 1.3498 V at both (leaves extracted).

### Cause

The threshold run was repeated in ngspice with the comparator's nodes saved, on 423c82e at ff_rc_high. VDDA holds at 1.35 V from 5 to 10 us. DONE rose at 8.15 us with VBG at 1.107 V and still rising, below TS at 1.168 V, so the comparator read a good supply. VBG passed TS at 8.86 us, but the comparator, fed through the 0.5 us filter on VBGF, only turned at 9.68 us. Good had then lasted 1.5 us, longer than the SUPOK filter, and SUPOK rose at 9.61 us and fell at 10.99 us. The core does hold its set point at 1.35 V (VBG 1.236 V from 16 us), so this is the slow rise of VBG at DONE and the filter lag, not a sag.

The same run on the b7c4dba deck at ss_hot_low showed a second part of the cause. Before DONE, Rdeg lifts A, and TS sits about 70 mV above its final value at 1.35 V. At DONE, Mdeg shorts Rdeg and TS settles through Cts with 0.5 us. DONE rose at 6.97 us with VBG at 1.10 V, VBGF at 0.93 V and TS at 1.17 V. VBG then rested on the G2 floor near 1.145 V until the floor release at 9.41 us, above the final TS of 1.10 V but below TS as it settled. The comparator read a good supply until 8.9 us, and SUPOK rose near 8.5 us. At the other corners VBG is above TS by the time DONE rises.

Gating the comparator by the floor release (DL) was not tried. In the wake at ss_cold on b7c4dba (`signoff sim`, leaves extracted) DL rose 2.1 us after DONE, and valid_us was 23.227 us against a limit of 25 us.

### Attempts

Each variant below was simulated in ngspice on the detect deck that `signoff sim` built on b7c4dba at the corner (leaves extracted), with the block's netlist replaced and the threshold run cut at 40 us. The margin is the least of VBGF - TS from 50 ns after DONE to the floor release (negative reads a good supply). FS is the peak of the SUPOK filter node, whose trip at 1.35 V is near 0.9 V. valid_us comes from the wake deck built the same way at ss_cold. It moves in steps of one clock (125 ns), because READY is sampled on CLK. The join switch had L = 0.5 um in the rows at 0.50 and 0.67, and L = 1 um in the rows at 0.59 and 0.61.

| Variant | ss_hot_low margin, FS | ff_rc_high margin, FS | valid_us at ss_cold |
|---|---|---|---|
| block as on b7c4dba | -240 mV, 1.03 V, SUPOK rose | -117 mV, 0.91 V, SUPOK rose | 23.227 us |
| VBGF held at VDDA until DONE, Rvf joined to VBG at DONE | 56 mV, 1 mV | 65 mV, 1 mV | 24.352 us |
| as above, released by the unfiltered alive signal BD | -350 mV, SUPOK rose | 22 mV, 1 mV | 23.353 us |
| Rvf bypassed until DONE | -74 mV, 0.87 V | -55 mV, 0.80 V | not run |
| bypass, 0.1 pF of Cts moved from VSSA to S | -9 mV, 0.61 V, DONE 0.56 us late | -17 mV, 0.68 V | not run |
| bypass, 0.1 pF of Cts moved from VSSA to A | -10 mV, 0.40 V, DONE 1.2 us late | -2 mV, 0.35 V | not run |
| bypass, Cvp of 0.50 of the filter capacitance | 7 mV, 0.17 V | 30 mV, 0.15 V | 23.227 us |
| bypass, Cvp of 0.59 (chosen) | 18 mV, 0.16 V | 40 mV, 0.18 V | 23.228 us |
| bypass, Cvp of 0.61 | 22 mV, 0.17 V | 44 mV, 0.18 V | 23.352 us |
| bypass, Cvp of 0.67 | 26 mV, 0.15 V | 48 mV, 0.15 V | 23.477 us |

Holding VBGF at VDDA removes the fault with the widest margin, but at 1.62 V TS ends only 0.1 V above VBG, and VBGF took 0.8 us to come down from VDDA. At ss_hot_low BD had released the hold before 5 us, 1.8 us ahead of DONE, so it cannot be used. The bypass alone leaves TS settling from its high start, and moving part of Cts to S or A does not follow that step and delays DONE. In the wake at ss_cold, SUPOK rose at 11.32 us with the block of b7c4dba, 11.28 us with Cvp at 0.59 and 11.38 us at 0.61, which missed one clock edge.

### Fix

Until DONE, a transmission gate bypasses Rvf, so VBGF follows VBG without lag, and a second filter capacitor Cvp (0.29 pF of the 0.49 pF) is held at VDDA. At DONE, Cvp is joined to VBGF, so the comparison starts about 0.6 of the way from VBG to VDDA and VBGF settles onto VBG with the usual 0.5 us. At 1.35 V this start lies above TS as it settles, and at 1.62 V it lies close to TS, which ends 0.1 V above VBG, so the comparator turns at once. Cvp has no DC path, and in power-down the join switch is off with the bypass closed, so no leg is added.

The block of commit 0b171e1 was run with `signoff sim`, leaves extracted. The detect bench gave the following figures.

| Corner | supok_up_v | supok_down_v | done_refires |
|---|---|---|---|
| tt | 1.5337 V | 1.4803 V | 0 |
| ss_cold | 1.5370 V | 1.4792 V | 0 |
| ff_hot | 1.5200 V | 1.4704 V | 0 |
| ss_hot_low | 1.5256 V | 1.4707 V | 0 |
| ff_cold_high | 1.5325 V | 1.4807 V | 0 |
| ss_rc_low | 1.5302 V | 1.4796 V | 0 |
| ff_rc_high | 1.5364 V | 1.4798 V | 0 |
| ff_hot_low | 1.5201 V | 1.4704 V | 0 |

The wake bench on the same commit is compared below with b7c4dba. The b7c4dba figures at tt are those of the README (CI run of ca15085, same block), and those at ff_hot come from the ngspice run of the deck that `signoff sim` built, with the block of b7c4dba.

| Corner | wake_us | valid_us | vref_v | vref_peak_v | valid_us on b7c4dba |
|---|---|---|---|---|---|
| tt | 17.357 us | 19.852 us | 1.2021 V | 1.2118 V | 19.9 us |
| ss_cold | 20.767 us | 23.227 us | 1.2014 V | 1.2386 V | 23.227 us |
| ff_hot | 16.725 us | 16.977 us | 1.1969 V | 1.2364 V | 16.727 us |

At ff_hot DONE rises on the ramp, with VDDA near 1.53 V and VBG near 1.03 V, so the comparator now waits for VBGF to settle, and VALID comes two clocks later. The power-down current at ff_hot is 121.8 nA (122 nA in the README), and the startup bench at ss_cold gives VREF of 1.1995 V after both ramps. The wake by EN at ss_cold gives wake_us of 15.351 us and 17.635 us after 2 us and 20 us of EN low (15.4 us and 17.8 us in the README), with VREF at 1.2014 V.

The wake peak of VREF is a few mV higher. At ss_cold the ngspice runs of the deck built there gave 1.2360 V with the block of b7c4dba and 1.2387 V with the new one, both before DONE. At ff_hot the peak comes after DONE, 1.2318 V with the block of b7c4dba (ngspice on the deck built there) against 1.2364 V above. The peak at ss_cold did not move when the bypass was left out, which points to the smaller capacitance that VBG drives through Rvf before DONE (0.2 pF instead of 0.5 pF).

The wake bench was also run at the five crossings of sweeps/hantrim_crossings.toml, on 0b171e1 for ss_hot_low and ff_cold_high and on fabfae6 for the others (a comment change only), leaves extracted. The table gives these figures beside those of doc/crossings.md on 977ff53, whose circuits equal b7c4dba.

| Crossing | wake_us | valid_us | vref_v | vref_peak_v | on 977ff53: wake_us, valid_us, vref_peak_v |
|---|---|---|---|---|---|
| ss_hot_low | 17.338 us | 19.352 us | 1.1992 V | 1.2017 V | 17.3 us, 19.5 us, 1.201 V |
| ff_cold_high | 15.964 us | 18.852 us | 1.1993 V | 1.2405 V | 16.0 us, 18.9 us, 1.235 V |
| ss_rc_low | 16.576 us | 19.352 us | 1.2020 V | 1.2822 V | 16.6 us, 19.4 us, 1.279 V |
| ff_rc_high | 18.040 us | 20.352 us | 1.2022 V | 1.2062 V | 17.9 us, 20.4 us, 1.204 V |
| ff_hot_low | 15.077 us | 17.477 us | 1.1988 V | 1.2089 V | 14.7 us, 17.1 us, 1.208 V |

The peak at ss_rc_low, already above 1.26 V before DONE (doc/failures/startup-clamp-release.md), is 3 mV higher.

## SUPOK at 1.35 V at tt with the faded floor

### Symptom

With the faded floor and tail bound of doc/failures/wake-peak-under-injection.md (Section 3) and the gm-tracking DAC reference, the detect bench read supok_up_v at 1.352 V at tt, in the run of .ci/run on a fresh clone of 14d022b and with `signoff sim` on c0a7ab9 (leaves extracted). It read 1.527 V at ff_hot and 1.542 V at ss_cold, and in `make crossings` on the netlists of 14d022b 1.350 V at ss_hot_low and 1.351 V at ff_rc_high. With the ramp of Section 6 of that note in place of the fade it read 1.539, 1.542 and 1.527 V at tt, ss_cold and ff_hot (signoff sim on the merge of 4a93660 and that ramp).

### Cause and state

The floor now holds MP_OUT at 0.69 to 0.84 of its working current, so VBG approaches its final value from below, and more slowly at 1.35 V than before. The comparison started from VBGF above VBG at DONE then decays onto a VBG that is still below the tap TS, the case described above. A longer VBGF or SUPOK filter would delay VALID at ss_cold, which rose at 24.977 us against 25 us in that run.

### Attempts

The threshold run of the detect bench was repeated in ngspice on the decks that `signoff sim` built on b848027 (leaves extracted), with the block's netlist replaced. In the block of b848027 at tt, DONE rose at 9.52 us with VBG on the floor at 1.056 V, under TS at 1.10 V, and SUPOK rose. The margin is the least of VBGF - TS from 50 ns after DONE to the floor's cut (negative reads a good supply), and FS the peak of the SUPOK filter node. The wake figures come from the wake deck built the same way at ss_cold.

| Variant | tt, 1.35 V | ss_cold, 1.35 V | ff_hot, 1.35 V | wake at ss_cold |
|---|---|---|---|---|
| block of b848027 | SUPOK rose | held; supok_up_v 1.542 V (signoff sim on c0a7ab9) | held; supok_up_v 1.527 V (signoff sim on c0a7ab9) | VALID 24.977 us (signoff sim on c0a7ab9) |
| Rx tap (below) and Rdeg 1.0 MOhm | margin 12 mV | margin 132 mV | DONE at 4.19 us with VBG 0.837 V, margin -28.6 mV, SUPOK rose | DONE 10.30 us, SUPOK 11.71 us, VALID 23.60 us |
| Rdeg 1.2 MOhm (the note of that run does not say whether the Rx tap was in) | not run | not run | not run | VALID 24.10 us |
| Rx tap, Rdeg 1.4 MOhm (kept) | margin about 15 mV, FS 0.18 V; supok_up_v 1.5455 V (signoff sim) | held; supok_up_v 1.5483 V (signoff sim) | held; supok_up_v 1.5328 V (signoff sim) | DONE 11.52 us, SUPOK 12.93 us, VALID 24.852 us |

Rdeg lifts the core-alive trip; a smaller Rdeg lets DONE rise earlier at ss_cold and gives VALID more margin. With Rdeg at 1.0 MOhm, DONE trips early enough at ff_hot to find VBG far under its floor, so the earlier trip that would give VALID more margin at ss_cold cannot be had this way; Rdeg stays at 1.4 MOhm.

### Fix

From DONE until the floor is cut, a resistor Rx of 0.44 MOhm in series above Rtop lowers TS from 0.80 to 0.75 of VDDA. At tt and 1.35 V, TS is then 1.01 V, under the floor's VBG, and at 1.62 V it is 1.21 V, still over VBG until SUPOK rises at ss_cold. Three pfets short Rx: before DONE (so the core-alive trip keeps its chain current), once the floor is cut, and while SUPOK is high (so the hysteresis of Rhys adds as before). In power-down the switch on PD is on and the chain is cut by Mtop, so no leg is added.

`signoff sim` on the working tree ahead of the commit that brings this section (b848027 with this block, leaves extracted) gave:

| Corner | supok_up_v | supok_down_v | done_refires | valid_us (wake bench) | power_down (powerdown bench) |
|---|---|---|---|---|---|
| tt | 1.5455 V | 1.4885 V | 0 | 20.727 us | |
| ss_cold | 1.5483 V | 1.4867 V | 0 | 24.852 us | |
| ff_hot | 1.5328 V | 1.4797 V | 0 | 16.477 us | 63.39 nA |

The startup bench holds startup, tail_bound and floor_current at the three corners with the figures of the README, and the wake bench gives the same valid_us at tt and ss_cold as without the tap. valid_time at ss_cold keeps 148 ns of margin, about one clock; it depends on SUPOK rising just before a clock edge, and the next edge would still hold the limit.

At the crossings of sweeps/hantrim_crossings.toml the tap mends ff_rc_high (1.547 V), but at ss_hot_low SUPOK still rises at 1.350 V, from an early DONE: at 110 C and 1.35 V, DONE rises with VBG at only 0.70 V, and VBG passes the tap about 2.4 us later (doc/crossings.md). That miss stays in signoff/pending as crossing_supok_threshold.

### Attempts at ss_hot_low

The threshold run was repeated in ngspice on the detect deck that `signoff sim` of sweeps/hantrim_crossings.toml built at ss_hot_low on the working tree ahead of the commit of the tap (leaves extracted), with the start-up's lines replaced in the deck's netlist and the run cut at 30 us. The margin is the least of VBGF - TS from 50 ns after DONE to the floor's cut.

| Variant | DONE | VBG at DONE | margin | SUPOK |
|---|---|---|---|---|
| block with the tap | 5.28 us | 0.694 V | -184 mV | rose at 6.70 us |
| XCa 200 fF instead of 100 fF, so A follows the ramp | 8.78 us | 1.026 V | -43 mV | rose at 10.23 us |
| XCa 400 fF | 10.23 us | 1.038 V | -45 mV | rose at 11.65 us |
| XCa 200 fF, Rx 0.7 MOhm | 8.73 us | 1.025 V | -38 mV | rose at 10.18 us |
| XCa 200 fF, Rx 1.0 MOhm | 8.73 us | 1.025 V | -33 mV | rose at 10.18 us |

A larger XCa holds A over the alive threshold through the ramp, and DONE then waits for VBG near 1.03 V, the floor's level there. SUPOK still rises, because TS starts from the level that A held it at before DONE (1.18 V) and settles through Cts and the chain for more than the SUPOK filter's 1 us, while VBGF, started high by Cvp, has already come down onto VBG at 1.03 to 1.05 V. A larger Rx lowers only the end of that settling and slows it. None of these was kept: none holds SUPOK low at ss_hot_low, and each also moves DONE at the corners of CI, where these variants were not run.
