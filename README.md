# Hantrim

Hantrim is a 1.2 V bandgap reference hard macro for the always-on domain of a SKY130 chip. On every wake it starts from a 5 us supply ramp, calibrates its op-amp offset with a 6-bit successive-approximation search and delivers VREF within 25 us. Its op-amp inputs see balanced RC networks, so that 150 mV of supply interference up to 1 GHz does not rectify into a shift of VREF.

## 1. Block diagram

The analog blocks are hand-written SPICE subcircuits in circuits/, one a file. hantrim_pnp, hantrim_res and hantrim_pair are also drawn in Magic (layout/, doc/layout.md), and every bench simulates them as extracted from their layouts. The calibration FSM is synthesisable SystemVerilog in rtl/ and runs from an 8 MHz clock on VDDD. It goes through the stock OpenROAD flow (flow/), and a SystemVerilog real-number model of the reference (model/) is fitted at each corner and checked against the transistors. The datasheet is doc/datasheet.md.

```
                 VDDA
   ┌───────────────┼────────────────┬──────────────────────────────┐
hantrim_startup  hantrim_bias      hantrim_opamp                   │
 floor on G2,     VBN, VBC, VCM     pair (hantrim_pair), mirror,   MP_OUT
 faded after      from the core;    cascoded trim DAC, Cc, hold    │
 DONE; tail       IDAC from a copy  INP/INN ◄─ TAPP, TAPN or VCM   ├──► VBG (about 1.241 V)
 bound; SUPOK     of the 1st stage
                                     ▲          G1 ──► hantrim_cmp ──CMP──► hantrim_cal (rtl/)
                                     └──── TRIM[5:0], CAL, RST_CMP ◄───────────┘
 hantrim_res:  VBG ─ Ra1 ─ TAPP ─ Rb1 ─ X          VBG ─ Ra2 ─ TAPN ─ Rb2 ─ Y ─ R3 ─ Z
               VBG ─ Rtop ─ VREF pin ─ Rbot ─ VSSA
 hantrim_pnp:  Q1 (4 units) at X, padded to match Z   Q2 (32 units) at Z
```

The pins of the macro are listed below.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| VDDA  | supply    | analog supply, 1.62 to 1.98 V |
| VSSA  | supply    | analog ground, the only substrate tie |
| VDDD  | supply    | logic supply for the calibration FSM |
| VSSD  | supply    | logic ground |
| EN    | in        | enable, low is power-down and resets the FSM |
| CLK   | in        | 8 MHz calibration clock, may be stopped after VALID |
| VREF  | out       | 1.200 V reference, for up to 10 pF |
| VALID | out       | rises 32 clocks after CAL falls |

## 2. Results

The figures in this section come from run A, `.ci/run` (which calls `make test`) on a fresh clone of commit 9078779 with an empty HOME. It took 43 minutes on 8 cores against the aim of 30, and `signoff run signoff/hantrim.toml` ended SIGNOFF OPEN: the five rows that it missed (idac_settling, power_down_aim, supply_current_aim and the two comparator ripple rows) are on the pending list, signoff/pending, and the three leaf configurations ended SIGNOFF PASS. Every bench simulates hantrim_pnp, hantrim_res and hantrim_pair as extracted from their layouts and hantrim_opamp, hantrim_bias, hantrim_startup and hantrim_cmp from their schematics, so the column "Netlist" reads "leaves extracted". signoff prints these figures as schematic, because the macro as a whole is not drawn yet. The figures are read from build/signoff/hantrim/spec/values.csv of that run, and the datasheet, doc/datasheet.md, takes its tables and curves from the same run.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|-----|--------|-------|----|---------|--------|---------|
| function_tt, function | wake.vref_v | 1.188 to 1.212 V at tt, 1.176 to 1.224 V | 1.1999 V | 1.1985 V | 1.1959 V | leaves extracted |
| wake_time | wake.wake_us | at most 25 us | 16.7 us | 22.7 us | 16.3 us | leaves extracted |
| valid_time | wake.valid_us | at most 25 us | 20.73 us | 24.85 us | 16.48 us | leaves extracted |
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.043 mV | 0.002 mV | 0.571 mV | leaves extracted |
| wake_peak | wake.vref_peak_v, 10 pF on VREF | at most 1.26 V | 1.2001 V | 1.1998 V | 1.2079 V | leaves extracted |
| wake_slow_ramp, wake_slow_peak | wake_slow.vref_v, vref_peak_v, 1 ms ramp | 1.176 to 1.224 V, at most 1.26 V | 1.1999, 1.2002 V | 1.1985, 1.1989 V | 1.1980, 1.1982 V | leaves extracted |
| wake_by_enable | enwake.wake_us, EN low 2 us and 20 us | at most 25 us | 14.2, 15.9 us | 17.0, 19.9 us | 14.9, 15.7 us | leaves extracted |
| wake_peak_under_injection | wake_noisy.vref_peak_avg_v, 10 and 100 MHz | at most 1.26 V | 1.2052, 1.2005 V | 1.1965, 1.2009 V | 1.2194, 1.2214 V | leaves extracted |
| wake_under_injection | wake_noisy.shift_pct, 10 and 100 MHz | at most 1 % | 0.0017, 0.148 % | 0.837, 0.201 % | 0.0018, 0.012 % | leaves extracted |
| supply_current, supply_current_aim | wake.idd_ua | at most 30 uA, budget 15 uA, at tt | 16.22 uA (budget missed) | | | leaves extracted |
| power_down, power_down_aim | powerdown.ipd_na | at most 200 nA, budget 50 nA, at ff_hot | | | 63.4 nA (budget missed) | leaves extracted |
| tc, tc_stretch | tc.tc_ppm, each search from the settled operating point with EN high | at most 50, stretch 25 ppm/C | 18.99 ppm/C | 18.53 ppm/C | 20.42 ppm/C | leaves extracted |
| spread | trim.vref_v, 30 samples | sigma/mean at most 0.5 % | 0.34 % | | | leaves extracted |
| stability | stb.pm_deg, 1 pF and 10 pF | at least 45 deg | 68.8, 69.7 deg | 72.5, 72.8 deg | 62.5, 62.7 deg | leaves extracted |
| psrr | psrr.psrr_db at 1 MHz | at least 25 dB | 36.8 dB | 33.9 dB | 33.8 dB | leaves extracted |
| emi_shift, emi_refire | emi.shift_pct and refires, 10, 100 MHz and 1 GHz | at most 1 %, no refire | 0.0013, 0.011, 0.024 %, 0 | 0.0023, 0.017, 0.022 %, 0 | 0.0015, 0.0099, 0.026 %, 0 | leaves extracted |
| supok_threshold, detector_refire | detect.supok_up_v, done_refires | 1.50 to 1.60 V, 0 | 1.5455 V, 0 | 1.5483 V, 0 | 1.5328 V, 0 | leaves extracted |
| noise_1hz | noise.vn_1hz_uv | reported | 42.2 uV/rtHz | 41.1 uV/rtHz | 40.9 uV/rtHz | leaves extracted |
| model | model.vref_error_mv | at most 2 mV | 0.60 mV | 0.32 mV | 0.86 mV | leaves extracted |
| vref_dc_load | zout.max_load_na | at least 40 nA | 49.1 nA | 44.2 nA | 54.3 nA | leaves extracted |
| trim_step, trim_range | offset.lsb_uv, trim_range_mv | at most 80 uV, at least 5.0 mV | 79.69 uV, 5.021 mV | 79.49 uV, 5.008 mV | 79.89 uV, 5.033 mV | leaves extracted |
| dac_reference_stability | dacstb.pm_deg | at least 45 deg | 54.7 deg | 72.9 deg | 65.7 deg | leaves extracted |
| idac_settling | wake.idac_err_pct | at most 0.78 % | 1.39 % (missed) | 4.62 % (missed) | 3.28 % (missed) | leaves extracted |
| tail_bound | startup.tail_peak_ratio, 5 us and 1 ms | at most 1.5 | 1.012, 1.064 | 1.005, 1.022 | 1.053, 1.120 | leaves extracted |
| floor_current | startup.floor_ua, 5 us ramp | 2.0 to 6.0 uA | 3.78 uA | 2.71 uA | 4.52 uA | leaves extracted |
| cmp_plus_1lsb, cmp_minus_1lsb | cmp.cmp_p1, cmp_m1 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | leaves extracted |
| cmp_plus_1lsb_ripple, cmp_minus_1lsb_ripple | cmp.cmp_p1_noisy, cmp_m1_noisy | 1, 0 | 1, 1 (-1 missed) | 0, 1 (both missed) | 1, 1 (-1 missed) | leaves extracted |
| fsm_bench, fsm_reset | fsm.failures, unknown_outputs | 0 | 0, 0 | | | RTL, Icarus |
| flow_route, flow_setup, flow_hold | flow.route_violations, setup_slack_ns, hold_slack_ns | 0, at least 0 ns | 0, 9.04 ns, 0.093 ns | | | routed hantrim_logic, slow and fast Liberty |

The flow times its own slow and fast Liberty corners, so its figures stand in the tt column (flow/README.md). In a wake by EN at ss_cold the search ends one code higher at the hot end than in the tc bench, and the box figure there misses the stretch row of 25 ppm/C (doc/datasheet.md, Section 5.1). The calibrated code of the 30 mismatch samples of the trim bench at tt lies between 4 and 44 (mean 30.5, sample standard deviation 9.1 codes), wider than the 17 to 40 of the old DAC reference, because each sample's step now carries the offset of the reference's own copy of the first stage (signoff/pending, dac_step_mismatch).

The rows not met are listed in signoff/pending with their best figures and attempts. `make test` prints that whole list, and `signoff run` repeats the rows under which something fails. The comparator, driven through the real first stage, still misreads one step under 150 mV at 10 MHz at some ripple phases (five attempts in doc/failures/cmp-ripple-first-stage-charge.md). The DAC unit current has not settled at the first decision of the search (idac_settling, doc/failures/bias-idac-settling.md). The supply current and the power-down current miss the macro's own budget of 15 uA and 50 nA, while the specification's 30 uA and 200 nA hold (doc/failures/power-supply-current.md, doc/failures/power-down-leakage.md). The start-up floor fades over at least 1 us only at tt (doc/failures/wake-peak-under-injection.md, Section 6.7). supok_threshold, which missed at tt with 1.352 V in the CI run of b848027 because VBG approaches its final value from below on the weaker floor, is met again with a lower supply-good tap from DONE until the floor is cut (doc/failures/startup-supok-vbg-sag.md); at the crossing ss_hot_low SUPOK still rises at 1.35 V, from an early DONE, and that miss stays in signoff/pending. valid_time at ss_cold keeps 148 ns of margin, about one clock. trim_range is met at the three corners with 0.2 to 0.7 % of margin.

In the same run the cmp bench gave its figures at every corner, after its transient operating point was given 50 us (doc/failures/cmp-bench-operating-point.md), and the model and tc benches took their operating points without the analog and event alternation (doc/failures/model-search-alternation.md). The three planted faults of signoff/hantrim.toml (miller_switch_phase, q2_seven_units and cmp_sampled_early) were each caught, and signoff/hantrim_pair.toml (with its planted fault pair_gate_on_inp caught), signoff/hantrim_pnp.toml and signoff/hantrim_res.toml passed, DRC and LVS of the drawn leaves included.

Two records run outside CI. `make crossings` was run on commit 05da3ab, whose circuits and benches are those of run A, and gave every bench's figures at all five crossings in 12 minutes; doc/crossings.md gives them, failures too. SUPOK rises at 1.35 V at ss_hot_low, the wake at ff_rc_high settles after VALID, trim_range misses at ss_hot_low with 4.957 mV, and the comparator ripple and DAC settling misses of the corners show there as well; each is in signoff/pending. The calibrated wake under 1 GHz (`make wake-noisy-1g`, doc/wake_noisy_1g.md) was last run on b7c4dba and has not been repeated.

The wake transient at tt is shown below (wake bench, run A, leaves extracted, drawn by doc/plots/plot_wake.py). With 10 pF on VREF, VREF approaches its final value from below without an overshoot, CAL holds G2 through the six decisions, and VALID rises at 20.73 us.

![Wake at tt](doc/plots/wake_tt.png)

## 3. Running it

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its vlnggen script, Verilator, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), Magic, Python 3 with NumPy and Matplotlib (give another interpreter with `PYTHON=`), and the sign-off command `signoff`, which also runs KLayout and Netgen for the drawn leaves. signoff is the project's sign-off: only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. Each make target below stops with a clear message and a non-zero exit when `PDK_ROOT` or one of these tools is missing.

The wake simulation at typical, with the FSM in the loop, prints VREF (`vref_v`), the wake time (`wake_us`) and the supply current with the clock stopped (`idd_ua`):

    make wake

The tests (unit tests, RTL lint and synthesis check, the layouts, and `signoff run` on each configuration in signoff/) are run with:

    make test

`make test` prints the open items of signoff/pending before the signoff runs, since signoff itself prints only those under which something fails. CI runs exactly `make test` from .ci/run. The targets below are not part of CI.

| Target | What it does |
|--------|--------------|
| `make layout` | draws hantrim_pnp, hantrim_res and hantrim_pair with Magic into build/layout/ |
| `make layout-plots` | writes the layout pictures in doc/plots/ from those GDS files |
| `make crossings` | runs each block's shortest bench at the crossing corners of sweeps/hantrim_crossings.toml, recorded in doc/crossings.md |
| `make wake-noisy-1g` | runs the calibrated wake under 150 mV at 1 GHz at the three corners and writes doc/wake_noisy_1g.md |
| `make plots` | redraws doc/plots/wake_tt.png from the last wake run at tt |
| `make model` | runs the model bench at tt: fits the model, runs it in Icarus and compares it with the macro |
| `make fsm` | runs the Icarus testbenches of the calibration logic into build/fsm/ |
| `make flow` | runs the stock OpenROAD flow on hantrim_logic into build/flow/ and prints its figures |
| `make datasheet-plots` | rewrites the characteristics tables of doc/datasheet.md and its curves from a signoff output folder (DATASHEET_RUN, default build/signoff/hantrim) |
| `make model-plots` | draws the model's records against code and temperature and checks them against the tc bench |

## 4. Repository

The folders are listed below.

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a leaf, hantrim_core.spice above them; hantrim_res.spice is written by gen_res.py |
| layout/ | one Magic script a drawn leaf |
| benches/ | ngspice testbenches, one a bench name of the configurations, the model bench's decks in benches/model, and the Icarus testbenches of the calibration logic with their wrapper fsm.sh |
| rtl/ | calibration FSM, its top and the d_cosim wrapper, with rtl.mk |
| model/ | real-number model, its comparator, its Icarus testbench and the model bench's script |
| flow/ | OpenROAD flow script, its ORFS configuration, SDC and report hook |
| signoff/ | configurations (the macro and one a drawn leaf), the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI, and the script that records the 1 GHz wake |
| doc/ | datasheet, design review table, layout notes, crossing results, failure notes and plots |
| tests/ | unit tests of the project's scripts and make targets, their cases and the planted faults |
