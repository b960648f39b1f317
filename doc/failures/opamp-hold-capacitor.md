# Smaller hold capacitor left the loop unstable

The G2 hold capacitor was cut from 2 pF to 0.5 pF to speed up G2. The stb bench at tt then gave a phase margin of -60 degrees with 10 pF on VREF, and the wake bench oscillated. The capacitor also sets the dominant pole at G2, so it was put back at 2 pF (64 degrees at 10 pF, 65 at 1 pF).

The capacitor was later put behind a 98 kOhm series resistor for gain margin at ff_hot (doc/failures/cal-hold-droop-hot.md).

While the start-up floor fades, the resistor is shorted by XSCH, a pfet gated by the fade ramp FADE, so the first stage meets the whole 2.5 pF when the floor lets go, and the loop settles with its zero once XMtie is off. Without the resistor at all, the wake at ff_hot rang at about 500 kHz for 8 us after CAL, although the stb bench still gave 55.8 to 59.9 degrees of phase margin there with 1 and 10 pF (ngspice on the stb decks of f98c3f9 with XRCH removed, leaves extracted) (doc/failures/wake-peak-under-injection.md, attempt 1).

FADE now starts from the turn-off point of the tie rather than from VSSA (doc/failures/wake-peak-under-injection.md, Section 6), so XSCH is only weakly on when DONE rises, as XMtie is. The quiet wakes on that ramp peaked at 1.2031, 1.2019 and 1.2074 V at tt, ss_cold and ff_hot and 1.2242 V at ss_rc_low, against 1.2035 V there with the ramp from VSSA.
