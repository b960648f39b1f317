# Calibration under supply ripple ends six codes off

With 150 mV at 10 MHz on VDDA through the whole wake (wake_noisy at tt), the search ends at code 37 against 31 on a quiet supply, and VREF reads 1.1904 V against 1.2029 V (-1.04 %). The comparator alone decides +1 and -1 step correctly under the same ripple (cmp bench, every phase, three corners), because its replica runs from a filtered supply and its G1 stand-in is tied to VSSA. In the macro G1 also couples to VDDA through the drains of the mirror, so part of the ripple reaches the replica's gate while its source is filtered, and the difference is read as input. This is the first recorded attempt. The row wake_under_injection stays open with this figure.
