# Calibration under supply ripple ended six codes off

## Attempt 1: filtered replica and inverter supplies

With 150 mV at 10 MHz on VDDA through the whole wake (wake_noisy at tt), the search ended at code 37 against 31 on a quiet supply, and VREF read 1.1904 V against 1.2029 V (-1.04 %). The comparator alone decided +1 and -1 step correctly under the same ripple (cmp bench, every phase, three corners), because its replica ran from a filtered supply and its G1 stand-in was tied to VSSA. In the macro G1 also couples to VDDA through the drains of the mirror, so part of the ripple reached the replica's gate while its source was filtered, and the difference was read as input.

## Attempt 2: replica on VDDA

The replica's RC filter was removed, so its source sits at VDDA like MP_OUT. The trim bench deck of `signoff sim signoff/hantrim.toml trim --corner tt`, run by hand with the ripple added to its supply and without mismatch, gave codes 32, 24, 28 and 36 for ripple delays of 0, 25, 50 and 75 ns against 31 on a quiet supply: a worst error of 7 codes, about 1.2 % of VREF. An RC filter on the replica's gate instead (1 MOhm and 70 fF) was worse and was dropped.

The cause was found by probing the replica: during the reset the replica is diode-connected, and its gate-drain node carried capacitance to ground (the 50 fF coupling capacitor into an inverter on a filtered supply, and the G1 wire estimates). That node's source-to-gate voltage carried 15 to 25 mV of ripple, and the reset release sampled it, so each bit started with a phase-dependent offset.

## Attempt 3: gain stage and G1 wiring referred to VDDA

The auto-zeroed inverter on a filtered supply became a PMOS gain stage with its source at VDDA and a VBN current sink as its load, so its trip point sits a fixed voltage below VDDA. The auto-zero switch became a PMOS. G1 is routed over an n-well tied to VDDA, so its wire capacitance (10 fF in hantrim_opamp, 5 fF in hantrim_cmp) is referred to VDDA; this is a layout rule for hantrim_opamp and hantrim_cmp.

The same hand-run trim deck then gave codes 29, 30, 29 and 29 at 10 MHz against 29 quiet, and 26, 28, 30 and 30 at 100 MHz. In the project's wake_noisy bench at tt (`signoff sim signoff/hantrim.toml wake_noisy --corner tt`, schematic), the search ends at code 30 against 29 quiet at 10 MHz, a shift of 0.17 % of VREF; the figures at the other corners and at 100 MHz are those of the last CI run, given in README.md.

## What is still open

The comparator alone still misreads one step under ripple. In the cmp bench at tt, whose G1 stand-in now has 75 fF to VDDA and 5 fF to VSSA, the threshold found by bisection with 150 mV at 10 MHz spans -4.05 to +1.52 nA over four ripple phases (one step is 2.4 nA), against -0.94 nA on a quiet supply. The row cmp_minus_1lsb_ripple stays on the pending list with this figure: -1 step is read high at some ripple phase at tt, ss_cold and ff_hot, while +1 step is read correctly at every phase and corner. Setting the 5 fF to VSSA to zero still left -2.46 to +0.96 nA, so the rest comes from ground-referenced capacitance inside the comparator (the sink's and the clamp's junctions on D) sampled at the reset release. In the macro this error is within one or two codes, well inside the 1 % of wake_under_injection.

The stand-in bench was later replaced by one that drives the comparator through the real first stage. Its ripple case is treated in cmp-ripple-first-stage-charge.md.
