# Smaller hold capacitor left the loop unstable

The G2 hold capacitor was cut from 2 pF to 0.5 pF to speed up G2. The stb bench at tt then gave a phase margin of -60 degrees with 10 pF on VREF, and the wake bench oscillated. The capacitor also sets the dominant pole at G2, so it was put back at 2 pF (64 degrees at 10 pF, 65 at 1 pF).

The capacitor was later put behind a 98 kOhm series resistor for gain margin at ff_hot (doc/failures/cal-hold-droop-hot.md).
