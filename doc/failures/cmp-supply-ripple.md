# hantrim_cmp: supply ripple read as input

The replica stage first took its source from VDDA through one RC section (30 kOhm and 7.2 pF of MIM, tau 216 ns). In the cmp bench at tt, with 150 mV at 10 MHz on VDDA, the decision threshold moved from -1.05 nA to between -3.1 nA and +1.3 nA depending on the ripple phase, so -1 LSB was read as +1 LSB at two of four phases.

The cause is that G1 is held against VSSA once the reset opens, while the replica compares it with its own source. The reset samples the source ripple at the moment it opens, and for the rest of the bit the difference between the ripple and that sample acts as a gate-source input. Its size depends only on the ripple left on the source and on G1's capacitance to VSSA, so no sizing inside the replica helps.

The source is now fed through two RC sections (2 x 15 kOhm, 2 x about 8 pF of nfet_01v8 gate capacitance). Over four ripple phases the threshold now spans -0.39 to +0.77 nA at tt, -0.95 to +0.48 nA at ss_cold and -0.05 to +0.80 nA at ff_hot. The filter drops about 31 mV at 1 uA, which puts G1 about 46 mV below G2 at the end of a reset.

A bench that started the sine at its peak stepped the filter at t = 0 and gave false results with a large filter capacitor. The ripple now starts at a zero crossing and the phase is set by its delay.

The filtered replica supply was later removed, because in the macro G1 follows VDDA through the mirror; see cmp-calibration-under-ripple.md.
