.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Hantrim design review
=====================

1. Findings on the architecture plan
------------------------------------

The plan was reviewed before design work by reading and hand calculation, with no simulation. The table below holds each finding, its severity, the fix and the run that covers it. Every run named is a bench of signoff/hantrim.toml on the schematic, made by `signoff run` at the corners of its row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No resistor ratio puts the core top at both 1.200 V and its zero-TC point.
     - blocks function or tc
     - VBG is regulated near its zero-TC point (about 1.235 V) and VREF is a divider of the same res_high_po units (245/252).
     - wake at tt (function_tt, function); tc bench not built yet
   * - 2
     - Offset gain is 28, so the trim step and range did not close, and a PTAT DAC step grows with temperature.
     - risks tc
     - Pair and mirror 400 um2 a side, step near 0.08 mV and range above 2.5 mV. The flat-step reference (VBG across res_high_po) is not in this cut, see doc/failures/bias-dac-reference-collapse.md.
     - offset (codes 0, 32, 63), trim at tt; tc bench not built yet
   * - 3
     - pfet_01v8 has no headroom at ss_cold.
     - blocks ss_cold
     - Mirror, MP_OUT, its copies and the replica are pfet_01v8_lvt.
     - wake and stb at ss_cold in signoff run
   * - 4
     - Standard-Vt input switches are nearly off at ss_cold.
     - risks stability and emi
     - Four identical pfet_01v8_lvt input switches.
     - stb, balance at tt
   * - 5
     - A slow ramp starts the search without headroom.
     - blocks function on slow ramps
     - READY is DONE and SUPOK, and the FSM restarts if either falls.
     - startup with a 1 ms ramp; wake_slow (1 ms ramp, FSM in the loop) at every corner
   * - 6
     - The comparator threshold was the inverter's trip point.
     - risks tc and spread
     - Replica AC-coupled into an auto-zeroed inverter.
     - trim (30 samples) and cmp at tt
   * - 7
     - lvt leakage and long channels left on in power-down.
     - risks power_down
     - EN opens every leg, detectors and filters too.
     - powerdown at ff_hot
   * - 8
     - Only the differential ripple was budgeted.
     - risks emi_shift
     - vd and vcs both reported; matched junctions at X and Z.
     - balance and emi at tt
   * - 9
     - A 5 us injection window read 94 % of the shift.
     - risks a false emi pass
     - 10 us of injection, last 1 us averaged, the drift over the last 2 us printed.
     - emi at tt
   * - 10
     - The model row's tolerance is below one trim step.
     - risks the model row
     - The model is compared at fixed codes.
     - model bench not built yet

2. Cases from the second review
-------------------------------

A second reading of the plan raised five cases. The table gives what each one showed on the transistors and how it is held now. The rows named in the last column are project rows of signoff/hantrim.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Case
     - Held for the plan
     - Fix or state
     - Covered by
   * - 1
     - Supply ripple during the search can move decisions by several steps.
     - yes
     - Filtering the comparator's supplies was not enough, because G1 couples to VDDA through the mirror. The replica, the comparator's gain stage and G1's wiring are now all referred to VDDA (G1 is routed over a VDDA n-well, a layout rule of hantrim_opamp and hantrim_cmp). With 150 mV on VDDA through the whole wake, VREF moves from the quiet wake's value by 0.173 % and 0.172 % at tt (10 and 100 MHz, code 30 against 29), 0.315 % and 0.015 % at ss_cold (code 25 against 27 at 10 MHz) and 0.000 % and 0.412 % at ff_hot (code 28 against 30 at 100 MHz), against a limit of 1 % (wake_noisy, schematic, ``signoff run`` in CI on a fresh clone of 44b05af). The comparator alone still misreads one step at some ripple phases (cmp bench, threshold -4.05 to +1.52 nA against a 2.4 nA step), which stays pending. Three attempts are in doc/failures/cmp-calibration-under-ripple.md.
     - wake_under_injection (wake_noisy at 10 and 100 MHz, every corner), cmp_plus_1lsb_ripple and cmp_minus_1lsb_ripple (cmp); 1 GHz not run
   * - 2
     - The slow mirror diode node carries half of every DAC step, so a search bit can be kept wrongly.
     - yes
     - The half-scale current on D1 is fixed and only the cells on the output leg are steered (to D2 or VSSA). The trim bench runs the FSM's own 8 MHz sequence in one continuous transient.
     - trim (spread), wake
   * - 3
     - On a slow ramp the search could run near 1.5 V without headroom.
     - yes
     - SUPOK rises at 1.50 to 1.60 V, judged against VBG, and the FSM restarts if READY falls.
     - supok_threshold (detect), wake_slow_ramp (wake_slow, 1 ms ramp, every corner)
   * - 4
     - VALID had no defined timing.
     - yes
     - VALID rises 72 clocks after CAL falls.
     - valid_after_settling, valid_time (wake)
   * - 5
     - A wake by EN at a constant supply could start from a stale READY.
     - yes
     - EN low discharges both detector filters, so DONE and SUPOK fall and the start-up fires again.
     - wake_by_enable (enwake, EN low for 2 us and 20 us)

3. Bounds that cannot both hold
-------------------------------

The plan asks for a trim step of at most 0.08 mV and a range of at least +/- 2.5 mV with six bits. Sixty-three steps give +/- 2.5 mV only for a step between 0.0794 and 0.080 mV, a window of under 1 %. The step moves by more than that over process and temperature, so the project rows trim_step and trim_range cannot both hold at every corner (offset bench: 71, 79 and 93 uV at ss_cold, tt and ff_hot). A seventh bit, or a smaller offset budget, is needed, and both rows stay open until then.
