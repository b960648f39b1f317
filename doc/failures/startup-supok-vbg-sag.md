# SUPOK asserted at 1.35 V when VBG sagged

## Symptom

In the threshold run of the detect bench at tt, SUPOK rose as soon as VDDA reached 1.35 V, and supok_up_v printed 1.35 instead of about 1.53.

## Cause

The comparator asserts SUPOK when the tap TS (0.80 of VDDA) is above VBG. Whenever VBG sits below 0.80 of VDDA, the comparison reads as a good supply, whatever the supply is. In the bench the core stand-in regulated VBG at only 1.07 V, because its amplifier's tail was starved at a feedback tap of VBG/2, and 1.07 V is below 0.80 of 1.35 V. A second stand-in fault showed at ss_cold: its amplifier lost headroom below 1.56 V and held VBG near VDDA, so supok_up_v printed the stand-in's recovery point (1.567 V) rather than the detector's trip.

## Fix

The stand-in amplifier was given a feedback tap at 3/4 of VBG, four tail units and wider pair and mirror devices. It now regulates VBG from 1.35 V upwards at every corner, and the bench reads the detector's own trip. The block was not changed.

Note that the block relies on one property of the core. When the loop cannot hold its set point at low supply, the op-amp must drive G2 low, so that VBG stays above 0.80 of VDDA and SUPOK stays low. The macro's startup bench with a 1 ms ramp at ss_cold must confirm it.

## SUPOK at 1.35 V at ff_rc_high

The detect bench read supok_up_v at 1.350 V at ff_rc_high in `make crossings` on 7edd16f, and again at 1.3498 V with `signoff sim` on 423c82e (leaves extracted). Its threshold run was repeated in ngspice with the comparator's nodes saved, on 423c82e. VDDA holds at 1.35 V from 5 to 10 us. DONE rose at 8.15 us with VBG at 1.107 V and still rising, below TS at 1.168 V, so the comparator read a good supply. VBG passed TS at 8.86 us, but the comparator, fed through the 0.5 us filter on VBGF, only turned at 9.68 us. Good had then lasted 1.5 us, longer than the SUPOK filter, and SUPOK rose at 9.61 us and fell at 10.99 us. The core does hold its set point at 1.35 V (VBG 1.236 V from 16 us), so this is the slow rise of VBG at DONE and the filter lag, not a sag. At the other corners VBG is above TS by the time DONE rises. No fix has been tried. Gating the comparator by the floor release (DL) would remove it but would delay READY by 2 us, and valid_time at ss_cold has 0.27 us left.
