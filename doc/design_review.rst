.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Hantrim design review
=====================

1. Findings on the architecture plan
------------------------------------

The plan was reviewed before design work by reading and hand calculation, with no simulation. The table below holds each finding, its severity, the fix and the run that covers it. Every run named is a bench of signoff/hantrim.toml, made by `signoff run` at the corners of its row.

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
     - wake (function_tt, function), tc (every corner)
   * - 2
     - Offset gain is 28, so the trim step and range did not close, and a PTAT DAC step grows with temperature.
     - risks tc
     - Pair and mirror 400 um2 a side, and a DAC reference of VBG across res_high_po through a current conveyor, so the step is flat over temperature (see finding 12 in Section 4).
     - offset (codes 0, 32, 63), trim at tt, tc (every corner)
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
     - The model is compared with the macro at the code that a transistor search in the same bench picks and at 0, 32 and 63, both settled at those codes. The search itself is judged by the fsm bench.
     - model (model bench, every corner), fsm_bench (fsm)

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
     - Filtering the comparator's supplies was not enough, because G1 couples to VDDA through the mirror. The replica, the comparator's gain stage and G1's wiring are now all referred to VDDA (G1 is routed over a VDDA n-well, a layout rule of hantrim_opamp and hantrim_cmp), and the comparator's sinks take VBN through an RC filter. With 150 mV on VDDA through the whole wake, VREF moves from the quiet wake's value by at most 0.337 % at 10 and 100 MHz over the three corners, at most two codes from the quiet wake (29 against 31 at ff_hot and 10 MHz, wake_noisy in the CI run of ca15085; 0.181 % and one code in the CI run of 3f83ddc), and by at most 0.033 % at 1 GHz (make wake-noisy-1g on ace5e3c), against a limit of 1 %. The comparator driven through the real first stage still misreads one step at some ripple phases (cmp bench), which stays pending (doc/failures/cmp-ripple-first-stage-charge.md).
     - wake_under_injection (wake_noisy at 10 and 100 MHz, every corner), cmp_plus_1lsb_ripple and cmp_minus_1lsb_ripple (cmp), make wake-noisy-1g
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
     - VALID rises 72 clocks after CAL falls. This became 32 clocks when the settle before CAL grew from 8 to 32 clocks, because the loop now closes at its working point (doc/failures/cal-hold-droop-hot.md).
     - valid_after_settling, valid_time (wake)
   * - 5
     - A wake by EN at a constant supply could start from a stale READY.
     - yes
     - EN low discharges both detector filters, so DONE and SUPOK fall and the start-up fires again.
     - wake_by_enable (enwake, EN low for 2 us and 20 us)

3. Bounds that cannot both hold
-------------------------------

The plan asks for a trim step of at most 0.08 mV and a range of at least +/- 2.5 mV with six bits. Sixty-three steps give +/- 2.5 mV only for a step between 0.0794 and 0.080 mV, a window of under 1 %. A unit current taken from VBG over a resistor spread 5 % over process (74.1 to 78.3 uV), because the pair's transconductance over its current changes with the corner, and trim_range stood unmet after three attempts. The DAC reference is now a quarter-scale copy of the first stage, driven by a fraction of VBG, so the step is set by ratios. The offset bench then gives 79.51 to 79.77 uV and 5.009 to 5.025 mV at the three corners (doc/failures/trim-range-window.md, attempts 4 to 6), and both rows hold with about 0.2 % of margin.

4. Findings on the first build
------------------------------

The first build (every analog block as transistors at the three corners, schematic) was reviewed from its netlists and waveforms, and the plan for the drawn core had one more review pass. The table holds findings 11 to 20 with the run that covers each one. Unless a row says otherwise, the run is a bench of signoff/hantrim.toml, made by ``signoff run`` at the corners of its row with hantrim_pnp, hantrim_res and hantrim_pair extracted from their layouts and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 11
     - The G2 pull-down held MP_OUT at full drive until the filtered DONE, so VREF peaked at 1.528 V at tt during the 5 us wake.
     - risks every block fed from VREF
     - The pull-down became a floor: while the start-up is active, G2 is tied to a diode of two MP_OUT replica units, so MP_OUT runs near its working current. Its current first came from a res_high_po sink and followed VDDA, which left VREF at 1.350 V at ff_hot. It now comes from a beta multiplier over res_high_po, the core-alive sense leaks less when hot, and the floor is released 1.2 to 2.4 us after DONE (doc/failures/startup-clamp-release.md, seventeen attempts). A hold capacitor that reaches G2 through a series resistor, switch dummies and a 32-clock settle keep VREF within 5.9 mV of its final value while CAL holds G2 (1.1911 to 1.1960 V against 1.1970 V at ff_hot, wake bench in the CI run of 0d2c83e) (doc/failures/cal-hold-droop-hot.md). The peak holds at every corner (1.212, 1.239 and 1.236 V at tt, ss_cold and ff_hot, wake bench in the CI run of 0d2c83e, 3 to 5 mV above 977ff53 since the supply-good start of 0b171e1) and misses only at the ss_rc_low crossing (1.282 V on fabfae6, pending).
     - wake_peak (wake), wake_slow_peak (wake_slow), with startup, wake_time, valid_time, wake_by_enable and detector_refire
   * - 12
     - The DAC unit was a copy of the tail, so the input-referred step was PTAT (72 to 93 uV).
     - risks tc and trim_step
     - A current conveyor holds VBG across 1.05 MOhm of res_high_po, and its output is a copy of the side of a pair whose tail is one VBN unit, so the DAC can never outgrow the op-amp's tail. The step is 74 to 78 uV at every corner and both temperature ends. After EN, a bounded boost pulls IDAC to its working level before the search (doc/failures/bias-idac-settling.md), and wake_by_enable_vref holds the calibrated VREF of that wake.
     - trim_step and trim_step_temperature (offset at -20 C, 27 C and 110 C), wake_by_enable_vref (enwake), tc
   * - 13
     - Six bits leave the step a window of 79.4 to 80 uV for both trim rows.
     - fault of the budget
     - Both rows stay. The trim bench prints the calibrated code, and trim_coverage holds every one of the 30 mismatch samples between codes 1 and 62. trim_range stays printed as unmet with three recorded attempts (Section 3, doc/failures/trim-range-window.md).
     - trim_coverage (trim, 30 samples at tt), trim_range and trim_step (offset)
   * - 14
     - EN releases the FSM's flops asynchronously.
     - risks a wake by EN
     - hantrim_logic releases the reset through two flops on CLK, asserted at once by EN low. The Icarus benches check the release latency and every output from the first clock, and the flow times recovery and removal of the synchronised reset at its slow and fast corners.
     - fsm_bench and fsm_reset (fsm), flow_setup and flow_hold (flow)
   * - 15
     - VREF is a divider tap of about 20 kOhm.
     - datasheet fault
     - The zout bench loads VREF with DC currents up to 200 nA, sunk and sourced, and runs an .ac of the output impedance. doc/datasheet.md Section 7 gives both, and the project row vref_dc_load holds the load for 1 mV of error at 40 nA or more.
     - vref_dc_load (zout, every corner), doc/datasheet.md Section 7
   * - 16
     - The calibrated wake under 1 GHz injection had never run.
     - risks wake_under_injection
     - ``make wake-noisy-1g`` runs it at the three corners outside CI and writes doc/wake_noisy_1g.md, failures included.
     - make wake-noisy-1g (doc/wake_noisy_1g.md)
   * - 17
     - The cmp bench stood an ideal current source and switch in for the first stage, and the detect bench an amplifier for the core.
     - risks false passes
     - The cmp bench builds the macro from its leaves and places the offset at the pair through the INN-side VCM feed (hantrim_opamp has separate VCMP and VCMN ports, joined in hantrim_core). The detect bench runs on hantrim_core. The real first stage showed two faults that the stand-ins hid: the comparator's sinks kicked the op-amp's tail through VBN (doc/failures/cmp-bias-kick.md, fixed), and the first stage pushes ripple charge into G1 at ss_cold (doc/failures/cmp-ripple-first-stage-charge.md, pending).
     - cmp_plus_1lsb, cmp_minus_1lsb and the ripple rows (cmp), supok_threshold and detector_refire (detect)
   * - 18
     - A current-limited pull-down sets how fast G2 falls, not how far.
     - risks the fix of 11
     - G2 is bounded by voltage, see 11.
     - wake_peak (wake), wake_slow_peak (wake_slow), with startup, wake_time, valid_time, wake_by_enable and detector_refire
   * - 19
     - The tc budget had little left with the measured step.
     - risks tc
     - The tc bench calibrates at ten temperatures from -20 C to 110 C through the transistor comparator path with the FSM's own timing.
     - tc and tc_stretch (tc, every corner)
   * - 20
     - CI time nears its aim.
     - minor
     - No row left CI. The wall time of the whole CI run is given in README.md.
     - the CI run

5. Core arrays enlarged for mismatch
------------------------------------

The drawn pnp and resistor arrays missed their lines of the mismatch budget (0.144 % against 0.13 % and 0.077 % against 0.06 %, extracted), because the kit draws its mismatch per unit. Q1 became four units against 32 Q2 units in a 10x10 array, and each Rb two parallel strings of 66 units. The change was worked through against the plan's cases before the merge. The VREF figures of case 21 come from ``signoff sim`` of the psrr bench on schematic copies of e73b9b0 that differ only in the arrays, and the tc figures from the tc bench on c6d33d0 with hantrim_pnp, hantrim_res and hantrim_pair extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 21
     - Q1 at a quarter of the current density lowers VEB1 by VT ln 4 (36 mV at 27 C), and VREF fell to 1.1649 V at tt with the old ratio (psrr bench, schematic).
     - blocks function and tc
     - Ra grew from 25 to 29 units, so (Ra + Rb)/R3 went from 9.67 to 10.33 and VREF returned to 1.2002 V at tt. The box figure is 25.4, 25.0 and 19.4 ppm/C at tt, ss_cold and ff_hot against 50 (tc bench), so tc_stretch (25 ppm/C) is now missed at tt and ss_cold. The peak of VREF against temperature moved to about 30 C, and a whole unit more of Ra overshoots the tilt.
     - function rows (wake), tc and tc_stretch (tc, every corner)
   * - 22
     - The tap common mode falls by the same 36 mV, to about 0.90 V at 110 C, and VCM no longer tracked it.
     - risks calibration
     - The VCM leg of hantrim_bias ends in four pnp units, the density of Q1. The taps stay above the 0.8 V of the plan.
     - offset, cmp and trim
   * - 23
     - X, Z and the taps carry four times the junction and body capacitance, which moves the loop's poles.
     - risks stability
     - No change. The phase margin of the merged tree is given in the results table of README.md.
     - stability (stb, every corner)
   * - 24
     - The 28 extra emitter junctions on E2 must be padded on E1.
     - risks emi_shift
     - Thirty-two padding units on E1, in the proportion of the 1:8 array.
     - balance_vd (balance), emi_shift and emi_refire (emi)

6. Findings on the corners and layout phase
-------------------------------------------

The corners and layout phase was reviewed from its netlists, logic, benches and documents, and its findings were turned into changes of the wake, the calibration and the power. The table holds the findings of that review that bear on the circuits, numbered as the review numbered them, with the run that covers each one. A figure names its run. Unless it says otherwise, the run is ``signoff sim signoff/hantrim.toml`` of the bench named, at the corner named, on commit 237fdcf or on c0a7ab9, whose circuits differ only in the start-up's XMdlu3, with hantrim_pnp, hantrim_res and hantrim_pair extracted and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 21
     - The start-up floor and the op-amp tail closed a loop of gain near 1. The first stage wound up while the floor held, and at release G2 saw only its gate capacitance, so VREF peaked at 1.283 to 1.307 V under 150 mV at 10 MHz and at 1.282 V in the quiet wake at ss_rc_low.
     - risks every wake under injection
     - XLN in the VBN leg, biased from a replica fed by the floor multiplier, bounds the tail during the wake whatever G2 does. The floor fades through an RC ramp on the tie's gate, the replica is five MP_OUT units on two sinks, and XSCH shorts the hold capacitor's series resistor while the floor fades. The quiet wake peaks at 1.2001, 1.2003 and 1.2077 V at tt, ss_cold and ff_hot, the tail peaks at 1.012, 1.005 and 1.049 times its settled value, and the floor at DONE is 3.78, 2.71 and 4.56 uA (wake and startup benches). The fade lasts 1.52 us at tt only. A ramp from the tie's own turn-off point met 1 us at every corner, but with the new DAC reference it left VREF ringing at CAL at ff_hot, so it was not kept (doc/failures/wake-peak-under-injection.md, pending). The weaker floor let SUPOK rise at 1.352 V at tt in the detect bench; a supply-good tap lowered to 0.75 of VDDA from DONE to the floor's cut gives 1.546, 1.548 and 1.533 V at tt, ss_cold and ff_hot, and the crossing ss_hot_low, where DONE rises early, still misses and stays pending (detect bench with signoff sim, leaves extracted, doc/failures/startup-supok-vbg-sag.md), and the lift of the fade made a dead core an operating point until XMdlu3 (commit c0a7ab9, doc/failures/startup-dead-operating-point.md).
     - wake_peak (wake), wake_peak_under_injection (wake_noisy at 10 and 100 MHz), tail_bound and floor_current (startup), crossings
   * - 22
     - VALID stays high through a supply dip with the clock stopped.
     - functional fault of the product
     - Not repaired in the circuits. It is a fault of the logic and stays open.
     - signoff/pending
   * - 23
     - The comparator reads G1 single-ended, and asynchronous ripple charge on G1 outweighs one step.
     - risks the calibration under ripple
     - The DAC cells are cascoded, so the code no longer changes the capacitance at D1 and D2. DM moves 11 to 62 times less than G1 under ripple, so an equal-weight read of G1 against DM removes only 2 to 9 % of it, and a read weighted by about 37, tried only as a probe, still misread at ss_cold. The cmp bench now takes its balance from a settled loop and prints the decision time (47.5, 46 and 66 ns at tt, ss_cold and ff_hot, cmp bench on 7d9e740). Both ripple rows stay pending with five attempts (doc/failures/cmp-ripple-first-stage-charge.md).
     - cmp_plus_1lsb_ripple and cmp_minus_1lsb_ripple (cmp, every phase and corner)
   * - 24
     - The trim step followed the pair's inversion level and spread 5 % over process, and IDAC settled with 1.6 us into the first bits.
     - cause of trim_range out of reach
     - The DAC reference is a quarter-scale copy of the first stage. A divider from VBG puts DV between its gates, and a loop sets IDAC so that 16 DAC units cancel DV, so the step is DV/64. The step is 79.70, 79.48 and 79.89 uV and the range 5.021, 5.007 and 5.033 mV at tt, ss_cold and ff_hot (offset bench), so trim_range is met. IDAC is still 1.49, 4.41 and 2.49 % from its final value at the first decision (wake bench), because the reference's hold ends on a timer from EN (doc/failures/bias-idac-settling.md, pending).
     - trim_step, trim_step_temperature, trim_range (offset), idac_settling (wake)
   * - 25
     - The DAC reference loop and the floor multiplier were not shown to be stable or to start.
     - coverage gap
     - The dacstb bench runs a second reference from the macro's VBG, VBN and VBC, opened at G1R with voltage and current injection. Its phase margin is 54.7, 73.0 and 65.6 deg at tt, ss_cold and ff_hot (dacstb bench on 4a93660, whose reference differs from 237fdcf only in the divider). The startup bench prints the floor current at DONE on both ramps. On the 1 ms ramp DONE comes before the multiplier has headroom, so that floor is near zero at tt and ff_hot (pending).
     - dac_reference_stability (dacstb), floor_current (startup)
   * - 30
     - The crossings of six benches were stale.
     - a record that reads as current
     - ``make crossings`` runs every block's shortest bench, the DAC reference loop included, and doc/crossings.md records it, failures too. On 05da3ab every bench gave its figures at all five crossings; the misses there are listed in signoff/pending.
     - make crossings on 05da3ab (doc/crossings.md)
   * - 32
     - Power-down at ff_hot was 122 nA and the supply current 18.5 uA at tt, against the macro's budget of 50 nA and 15 uA.
     - misses the macro's own budget
     - A standard-Vt header opened by EN low sits on each MP_OUT unit and on each copy of G2, the DAC reference runs at 1.05 uA behind its own header, and the inverters are drawn at L = 0.5 um. The inverters took only 0.2 nA, and MP_OUT 57 nA. Power-down is 63.4 nA at ff_hot and the supply current 16.22 uA at tt (powerdown and wake benches). The rest of the leakage is the start-up tie and replica and the trim DAC's units, and a VCM leg gated by CAL left the common mode 18 mV off at the first decision (doc/failures/power-down-leakage.md, doc/failures/power-supply-current.md, pending).
     - power_down_aim (powerdown), supply_current_aim (wake)
   * - 37
     - The tc curve peaked near 32 C, with a PTAT tilt of about -5.1 mV, so the box figure was 25.0 to 26.5 ppm/C against the 25 ppm/C stretch.
     - takes the margin of tc
     - Each Rb is two parallel strings of 67 units, so (Ra + Rb)/R3 is 10.42, and the divider is 205/212, which restores 1.200 V and keeps the divider's top at seven units for the output impedance. The curve peaks near 45 C, and the box figure is 18.7, 18.2 and 17.2 ppm/C at tt, ss_cold and ff_hot (tc bench on e4ba5e5). The array was redrawn from its script (doc/failures/res-odd-stage-exits.md).
     - tc and tc_stretch (tc, every corner), divider_ratio_sigma and rb_ratio_sigma (signoff/hantrim_res.toml)
