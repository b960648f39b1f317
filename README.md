# Hantrim

Hantrim is a 1.2 V bandgap reference hard macro for the always-on domain of a SKY130 chip. On every wake it starts from a 5 us supply ramp, calibrates its op-amp offset with a 6-bit successive-approximation search and delivers VREF within 25 us. Its op-amp inputs see balanced RC networks, so that 150 mV of supply interference up to 1 GHz does not rectify into a shift of VREF.

## 1. Block diagram

The analog blocks are hand-written SPICE subcircuits in circuits/, one a file. hantrim_pnp, hantrim_res and hantrim_pair are also drawn in Magic (layout/, doc/layout.md), and every bench simulates them as extracted from their layouts. The calibration FSM is synthesisable SystemVerilog in rtl/ and runs from an 8 MHz clock on VDDD.

```
                 VDDA
   ┌───────────────┼────────────────┬──────────────────────────────┐
hantrim_startup  hantrim_bias      hantrim_opamp                   │
 floor on G2      VBN, VBC, VCM     pair (hantrim_pair), mirror,   MP_OUT
 past DONE;       from the core;    trim DAC, cascodes, Cc, hold   │
 DONE, SUPOK      IDAC from VBG     INP/INN ◄─ TAPP, TAPN or VCM   ├──► VBG (about 1.235 V)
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
| VALID | out       | high once VREF has settled after calibration |

## 2. Results

All figures in this section come from one run, `.ci/run` (which calls `make test`) on a fresh clone of commit ca15085 with an empty HOME, unless a paragraph names another run. They are read from build/signoff/hantrim/spec/values.csv and the run logs of that run. In every bench hantrim_pnp, hantrim_res and hantrim_pair are extracted from their layouts, while hantrim_opamp, hantrim_bias, hantrim_startup and hantrim_cmp are simulated from their schematics, so the column "Netlist" reads "leaves extracted". signoff prints these figures as schematic, because the macro as a whole is not drawn yet. The FSM runs in d_cosim where a bench needs it. The whole CI run took 63 min 49 s of wall time on 8 cores, one ngspice thread a run, while `make wake-noisy-1g` took three more cores of the same machine. After that run only documents, the reasons in signoff/pending, the wake plot and the 1 GHz record changed; no circuit, bench or configuration did.

The table below gives the specification's rows.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|-----|--------|-------|----|---------|--------|---------|
| function_tt, function | wake.vref_v | 1.188 to 1.212 V at tt, 1.176 to 1.224 V | 1.2021 V | 1.2014 V | 1.1969 V | leaves extracted |
| wake_time | wake.wake_us | at most 25 us | 17.3 us | 20.8 us | 16.5 us | leaves extracted |
| supply_current | wake.idd_ua | at most 30 uA at tt | 18.5 uA | | | leaves extracted |
| power_down | powerdown.ipd_na | at most 200 nA at ff_hot | | | 122 nA | leaves extracted |
| tc, tc_stretch | tc.tc_ppm | at most 50 ppm/C (stretch 25) | 25.5 ppm/C | 25.0 ppm/C | 26.5 ppm/C | leaves extracted |
| spread | trim.vref_v, 30 samples | sigma/mean at most 0.5 % | 0.25 % (mean 1.2016 V) | | | leaves extracted |
| stability | stb.pm_deg, 1 pF and 10 pF | at least 45 deg | 68.9, 70.2 deg | 72.8, 73.4 deg | 62.8, 63.7 deg | leaves extracted |
| startup | startup.vref_v, 5 us and 1 ms ramps | 1.14 to 1.26 V | 1.2001, 1.2001 V | 1.1995, 1.1995 V | 1.1950, 1.1949 V | leaves extracted |
| emi_shift, 10 MHz | emi.shift_pct | at most 1 % | 0.0017 % | 0.0088 % | 0.0008 % | leaves extracted |
| emi_shift, 100 MHz | emi.shift_pct | at most 1 % | 0.0092 % | 0.016 % | 0.0068 % | leaves extracted |
| emi_shift, 1 GHz | emi.shift_pct | at most 1 % (stretch 0.3 %) | 0.0071 % | 0.0026 % | 0.018 % | leaves extracted |
| emi_refire | emi.refires, three frequencies | 0 | 0 | 0 | 0 | leaves extracted |
| psrr | psrr.psrr_db at 1 MHz | at least 25 dB | 37.5 dB | 35.2 dB | 34.2 dB | leaves extracted |
| noise_1hz | noise.vn_1hz_uv | reported | 41.9 uV/rtHz | 40.8 uV/rtHz | 43.0 uV/rtHz | leaves extracted |
| noise_0p1_10hz | noise.vn_0p1_10hz_uv | reported | 90.9 uVrms | 88.4 uVrms | 93.5 uVrms | leaves extracted |
| model | model.vref_error_mv | at most 2 mV | not built | | | |
| fsm_bench, fsm_reset | fsm.failures, unknown_outputs | 0 | not built | | | |
| flow rows | flow.* | 0 violations, slack at least 0 | not built | | | |

The noise comes from .noise at code 32 and is dominated by the flicker noise of Q1 and of the input pair. The noise bench also prints the part of one res_high_po string (the VBN floor in hantrim_bias) at VREF, to show that the poly resistors are noisy in ngspice. tc meets its row at every corner, and its stretch line of 25 ppm/C only at ss_cold. The peak of VREF against temperature sits near 30 C since Q1 became four units, and one unit more of Ra tilts it too far the other way (doc/design_review.rst, Section 5).

The project's own rows are checks taken from the design review. Their figures from the same run are given below.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|-----|--------|-------|----|---------|--------|
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.149 mV | 0.028 mV | 0.518 mV |
| valid_time | wake.valid_us | at most 25 us | 19.9 us | 23.2 us | 16.7 us |
| wake_peak | wake.vref_peak_v | at most 1.26 V | 1.207 V | 1.236 V | 1.233 V |
| wake_slow_peak | wake_slow.vref_peak_v | at most 1.26 V | 1.202 V | 1.202 V | 1.199 V |
| wake_slow_ramp | wake_slow.vref_v, 1 ms ramp | 1.176 to 1.224 V | 1.2021 V | 1.2014 V | 1.1990 V |
| wake_by_enable | enwake.wake_us, EN low 2 us and 20 us | at most 25 us | 13.5, 14.7 us | 15.4, 17.8 us | 14.8, 15.4 us |
| wake_by_enable_vref | enwake.vref_v, EN low 2 us and 20 us | 1.176 to 1.224 V | 1.2021, 1.2021 V | 1.2014, 1.2014 V | 1.1969, 1.1969 V |
| wake_under_injection | wake_noisy.shift_pct, 10 MHz and 100 MHz | at most 1 % | 0.159 %, 0.172 % | 0.0009 %, 0.184 % | 0.337 %, 0.0085 % |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.534 V | 1.537 V | 1.520 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 |
| balance_vd | balance.vd_pct_1g | at most 1 % | 0.061 % | 0.067 % | 0.057 % |
| trim_step | offset.lsb_uv | at most 80 uV | 75.8 uV | 74.3 uV | 78.3 uV |
| trim_step_temperature | offset.lsb_uv at -20 C and 110 C | at most 80 uV | 75.5, 75.7 uV | 74.3, 74.4 uV | 77.1, 78.3 uV |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 4.78 mV (out of reach) | 4.68 mV (out of reach) | 4.93 mV (out of reach) |
| trim_coverage | trim.trim_code, 30 samples | 1 to 62 | codes 17 to 39 | | |
| fsm_cosim, fsm_cosim_restart | cosim.rerun_ok, restarts_ok | 1 | 1, 1 | | |
| cmp_plus_1lsb | cmp.cmp_p1 | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb | cmp.cmp_m1 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 1 | 0 (open) | 1 |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (open) | 0 | 1 (open) |

The calibrated code of the 30 mismatch samples of the trim bench at tt has a mean of 29.3 and a sample standard deviation of 5.7 codes. The cmp bench drives the comparator through the real first stage with the offset placed at the pair. Its quiet threshold is -0.47, +0.47 and -0.97 step at tt, ss_cold and ff_hot. Under 150 mV at 10 MHz it misreads a step at some ripple phases, from ripple charge that the first stage puts on G1 (doc/failures/cmp-ripple-first-stage-charge.md). In the calibrated wake under the same ripple this costs up to two codes: at ff_hot and 10 MHz the search ends at code 29 against 31 in the quiet wake, and VREF moves by 0.337 % (wake_noisy, same CI run), inside the 1 % limit.

The start-up floor on G2 takes its current from a beta multiplier that does not follow VDDA, and it is released 1.2 to 2.4 us after DONE (doc/failures/startup-clamp-release.md). The hold capacitor reaches G2 through a series resistor, dummies cancel the charge of the G1 to G2 switch, and the FSM settles 32 clocks before CAL and holds 32 clocks after it, so VREF stays within 5.2 mV of its final value while CAL holds G2 (doc/failures/cal-hold-droop-hot.md). trim_range is out of reach with six bits, as doc/design_review.rst Section 3 explains, and its three attempts are in doc/failures/trim-range-window.md. The planted fault miller_switch_phase was caught by the stability row.

The three drawn leaves each have a configuration of kind analog, run in the same CI run. Each is clean in the KLayout deck and in Magic's full rules and matches its schematic in LVS. Their rows are given below.

| Configuration | Row | Figure, 30 samples at tt | Limit | Verdict |
|---------------|-----|--------------------------|-------|---------|
| signoff/hantrim_pair.toml | pair_offset_sigma | 0.289 mV | at most 0.35 mV | PASS, planted fault pair_gate_on_inp caught by LVS |
| signoff/hantrim_pnp.toml | pnp_ratio_sigma | 0.053 % | at most 0.13 % | PASS |
| signoff/hantrim_res.toml | divider_ratio_sigma, rb_ratio_sigma | 0.0027 %, 0.028 % | at most 0.1 %, at most 0.06 % | PASS |

The kit draws its mismatch per unit, so both mismatch rows were met by area. Q1 is four units against 32 Q2 units in a 10x10 array (doc/failures/pnp-ratio-mismatch.md), and each Rb is two parallel strings of 66 units (doc/failures/res-branch-mismatch.md). With Q1 at a quarter of the current density, Ra grew from 25 to 29 units to keep the zero-TC point (doc/design_review.rst, Section 5).

Two records run outside CI. The calibrated wake under 150 mV at 1 GHz (`make wake-noisy-1g`, doc/wake_noisy_1g.md) shifted VREF by 0.028 %, 0.0025 % and 0.033 % at tt, ss_cold and ff_hot against a quiet wake, with the leaves extracted and Gear integration, on commit ace5e3c. That commit predates the start-up floor, the flat-step DAC reference, the hold repair and the enlarged arrays, and a run on ca15085 was stopped after 95 minutes, before any corner had finished, so it gave no figure. The crossing runs are recorded in doc/crossings.md. The first full run (`make crossings` on commit 7edd16f, circuits of 3f83ddc, leaves extracted) met function, wake time, VALID, power-down, psrr, stability, start-up, balance, trim step and the quiet comparator rows at every crossing. The wake, detect and psrr benches were repeated at the crossings on the present design (977ff53, circuits equal to ca15085). VREF now peaks above 1.26 V only at ss_rc_low (1.279 V), SUPOK rises at 1.350 V at ss_hot_low and ff_rc_high, and psrr is 28.4 dB or more. trim_range and the comparator's -1 step under ripple missed at the crossings in the first run. Each miss is listed in signoff/pending.

The wake transient at tt is shown below (wake bench, leaves extracted, from the CI run above, drawn by doc/plots/plot_wake.py). It shows the start-up, where VREF peaks at 1.207 V with VDDA already at 1.8 V, the six decisions while CAL holds G2, and the settling after CAL falls.

![Wake at tt](doc/plots/wake_tt.png)

Rows of the specification that are not met or not built yet are listed in signoff/pending, which `signoff run` prints.

## 3. Running it

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its vlnggen script, Verilator, Yosys, Magic, Python 3 with NumPy and Matplotlib (give another interpreter with `PYTHON=`), and the sign-off command `signoff`, which also runs KLayout and Netgen for the drawn leaves. signoff is the project's sign-off: only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. Each make target below stops with a clear message and a non-zero exit when `PDK_ROOT`, ngspice, Verilator, Magic or signoff is missing.

The wake simulation at typical, with the FSM in the loop, prints VREF (`vref_v`), the wake time (`wake_us`) and the supply current with the clock stopped (`idd_ua`):

    make wake

The tests (unit tests, RTL lint and synthesis check, the layouts, and `signoff run` on each configuration in signoff/) are run with:

    make test

CI runs exactly `make test` from .ci/run. The targets below are not part of CI.

| Target | What it does |
|--------|--------------|
| `make layout` | draws hantrim_pnp, hantrim_res and hantrim_pair with Magic into build/layout/ |
| `make layout-plots` | writes the layout pictures in doc/plots/ from those GDS files |
| `make crossings` | runs each block's shortest bench at the crossing corners of sweeps/hantrim_crossings.toml, recorded in doc/crossings.md |
| `make wake-noisy-1g` | runs the calibrated wake under 150 mV at 1 GHz at the three corners and writes doc/wake_noisy_1g.md |
| `make plots` | redraws doc/plots/wake_tt.png from the last wake run at tt |

## 4. Repository

The folders are listed below.

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a leaf, hantrim_core.spice above them; hantrim_res.spice is written by gen_res.py |
| layout/ | one Magic script a drawn leaf |
| benches/ | ngspice testbenches, one a bench name of the configurations |
| rtl/ | calibration FSM, its top and the d_cosim wrapper, with rtl.mk |
| signoff/ | configurations (the macro and one a drawn leaf), the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI, and the script that records the 1 GHz wake |
| doc/ | design review table, layout notes, crossing results, failure notes and plots |
| tests/ | unit tests of the project's scripts and make targets, their cases and the planted faults |
