# Hantrim

Hantrim is a 1.2 V bandgap reference hard macro for the always-on domain of a SKY130 chip. On every wake it starts from a 5 us supply ramp, calibrates its op-amp offset with a 6-bit successive-approximation search and delivers VREF within 25 us. Its op-amp inputs see balanced RC networks, so that 150 mV of supply interference up to 1 GHz does not rectify into a shift of VREF.

## 1. Block diagram

The analog blocks are hand-written SPICE subcircuits in circuits/, one a file. hantrim_pnp, hantrim_res and hantrim_pair are also drawn in Magic (layout/, doc/layout.md), and every bench simulates them as extracted from their layouts. The calibration FSM is synthesisable SystemVerilog in rtl/ and runs from an 8 MHz clock on VDDD.

```
                 VDDA
   ┌───────────────┼────────────────┬──────────────────────────────┐
hantrim_startup  hantrim_bias      hantrim_opamp                   │
 floor on G2      VBN, VBC, VCM     pair (hantrim_pair), mirror,   MP_OUT
 until DONE;      from the core;    trim DAC, cascodes, Cc, hold   │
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

All figures in this section come from one run, `.ci/run` (which calls `make test`) on a fresh clone of commit 3f83ddc with an empty HOME, unless a paragraph names another run. They are read from build/signoff/hantrim/spec/values.csv and the run logs of that run. In every bench hantrim_pnp, hantrim_res and hantrim_pair are extracted from their layouts, while hantrim_opamp, hantrim_bias, hantrim_startup and hantrim_cmp are simulated from their schematics, so the column "Netlist" reads "leaves extracted". signoff prints these figures as schematic, because the macro as a whole is not drawn yet. The FSM runs in d_cosim where a bench needs it. The whole CI run took 49 min 27 s of wall time on 8 cores, one ngspice thread a run. After that run only documents, the reasons in signoff/pending and the default title of the wake plot changed; no circuit, bench or configuration did.

The table below gives the specification's rows.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|-----|--------|-------|----|---------|--------|---------|
| function_tt, function | wake.vref_v | 1.188 to 1.212 V at tt, 1.176 to 1.224 V | 1.2008 V | 1.2012 V | 1.1997 V | leaves extracted |
| wake_time | wake.wake_us | at most 25 us | 15.2 us | 16.8 us | 18.6 us | leaves extracted |
| supply_current | wake.idd_ua | at most 30 uA at tt | 18.5 uA | | | leaves extracted |
| power_down | powerdown.ipd_na | at most 200 nA at ff_hot | | | 110 nA | leaves extracted |
| tc, tc_stretch | tc.tc_ppm | at most 50 ppm/C (stretch 25) | 16.7 ppm/C | 16.8 ppm/C | 17.3 ppm/C | leaves extracted |
| spread | trim.vref_v, 30 samples | sigma/mean at most 0.5 % | 0.30 % (mean 1.2023 V) | | | leaves extracted |
| stability | stb.pm_deg, 1 pF and 10 pF | at least 45 deg | 71.7, 72.0 deg | 75.9, 76.0 deg | 65.2, 63.0 deg | leaves extracted |
| startup | startup.vref_v, 5 us and 1 ms ramps | 1.14 to 1.26 V | 1.2008, 1.2008 V | 1.1993, 1.1993 V | 1.1977, 1.1977 V | leaves extracted |
| emi_shift, 10 MHz | emi.shift_pct | at most 1 % | 0.0039 % | 0.0002 % | 0.0001 % | leaves extracted |
| emi_shift, 100 MHz | emi.shift_pct | at most 1 % | 0.0072 % | 0.0010 % | 0.0030 % | leaves extracted |
| emi_shift, 1 GHz | emi.shift_pct | at most 1 % (stretch 0.3 %) | 0.018 % | 0.0033 % | 0.025 % | leaves extracted |
| emi_refire | emi.refires, three frequencies | 0 | 0 | 0 | 0 | leaves extracted |
| psrr | psrr.psrr_db at 1 MHz | at least 25 dB | 39.8 dB | 36.9 dB | 37.3 dB | leaves extracted |
| noise_1hz | noise.vn_1hz_uv | reported | 45.5 uV/rtHz | 44.0 uV/rtHz | 46.9 uV/rtHz | leaves extracted |
| noise_0p1_10hz | noise.vn_0p1_10hz_uv | reported | 98.6 uVrms | 95.3 uVrms | 101.6 uVrms | leaves extracted |
| model | model.vref_error_mv | at most 2 mV | not built | | | |
| fsm_bench, fsm_reset | fsm.failures, unknown_outputs | 0 | not built | | | |
| flow rows | flow.* | 0 violations, slack at least 0 | not built | | | |

The noise comes from .noise at code 32 and is dominated by the flicker noise of Q1 and of the input pair. The noise bench also prints the part of one res_high_po string (the VBN floor in hantrim_bias) at VREF, 0.15 nV/rtHz at 1 Hz at tt, to show that the poly resistors are noisy in ngspice.

The project's own rows are checks taken from the design review. Their figures from the same run are given below.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|-----|--------|-------|----|---------|--------|
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.008 mV | 0.004 mV | 0.208 mV |
| valid_time | wake.valid_us | at most 25 us | 21.4 us | 24.6 us | 19.1 us |
| wake_peak | wake.vref_peak_v | at most 1.26 V | 1.251 V | 1.243 V | 1.350 V (open) |
| wake_slow_peak | wake_slow.vref_peak_v | at most 1.26 V | 1.203 V | 1.202 V | 1.202 V |
| wake_slow_ramp | wake_slow.vref_v, 1 ms ramp | 1.176 to 1.224 V | 1.2028 V | 1.2012 V | 1.2018 V |
| wake_by_enable | enwake.wake_us, EN low 2 us and 20 us | at most 25 us | 11.9, 11.8 us | 12.1, 14.8 us | 15.0, 14.2 us |
| wake_by_enable_vref | enwake.vref_v, EN low 2 us and 20 us | 1.176 to 1.224 V | 1.2028, 1.2028 V | 1.2012, 1.2012 V | 1.1998, 1.1998 V |
| wake_under_injection | wake_noisy.shift_pct, 10 MHz and 100 MHz | at most 1 % | 0.0005 %, 0.0038 % | 0.0027 %, 0.181 % | 0.173 %, 0.175 % |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.551 V | 1.551 V | 1.545 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 |
| balance_vd | balance.vd_pct_1g | at most 1 % | 0.081 % | 0.076 % | 0.085 % |
| trim_step | offset.lsb_uv | at most 80 uV | 75.6 uV | 74.4 uV | 78.0 uV |
| trim_step_temperature | offset.lsb_uv at -20 C and 110 C | at most 80 uV | 75.4, 75.4 uV | 74.4, 74.1 uV | 77.0, 78.0 uV |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 4.77 mV (out of reach) | 4.69 mV (out of reach) | 4.91 mV (out of reach) |
| trim_coverage | trim.trim_code, 30 samples | 1 to 62 | codes 17 to 45 | | |
| fsm_cosim, fsm_cosim_restart | cosim.rerun_ok, restarts_ok | 1 | 1, 1 | | |
| cmp_plus_1lsb | cmp.cmp_p1 | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb | cmp.cmp_m1 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 1 | 0 (open) | 1 |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (open) | 1 (open) | 1 (open) |

The calibrated code of the 30 mismatch samples of the trim bench at tt has a mean of 32.5 and a sigma of 7.3 codes. The cmp bench drives the comparator through the real first stage with the offset placed at the pair. Its quiet threshold is -0.47, -0.66 and -0.97 step at tt, ss_cold and ff_hot. Under 150 mV at 10 MHz it misreads a step at some ripple phases, from ripple charge that the first stage puts on G1 (doc/failures/cmp-ripple-first-stage-charge.md). In the calibrated wake under the same ripple this costs at most one code. The wake_peak miss at ff_hot comes from the start-up floor current, which follows VDDA (doc/failures/startup-clamp-release.md). At 110 C VREF also droops by up to 150 mV while CAL holds G2 (1.069 V at ff_hot in a wake bench run on 49dde4e), so the search runs away from the working point although the calibrated VREF still meets its rows (doc/failures/cal-hold-droop-hot.md, pending). trim_range is out of reach with six bits, as doc/design_review.rst Section 3 explains, and its three attempts are in doc/failures/trim-range-window.md. The planted fault miller_switch_phase was caught by the stability row.

The three drawn leaves each have a configuration of kind analog, run in the same CI run. Each is clean in the KLayout deck and in Magic's full rules and matches its schematic in LVS. Their rows are given below.

| Configuration | Row | Figure, 30 samples at tt | Limit | Verdict |
|---------------|-----|--------------------------|-------|---------|
| signoff/hantrim_pair.toml | pair_offset_sigma | 0.289 mV | at most 0.35 mV | PASS, planted fault pair_gate_on_inp caught by LVS |
| signoff/hantrim_pnp.toml | pnp_ratio_sigma | 0.144 % | at most 0.13 % | OPEN |
| signoff/hantrim_res.toml | divider_ratio_sigma, rb_ratio_sigma | 0.0025 %, 0.077 % | at most 0.1 %, at most 0.06 % | OPEN |

The two misses come from the kit's per-unit mismatch, which extraction does not change (doc/failures/pnp-ratio-mismatch.md, doc/failures/res-branch-mismatch.md). They would need more units a side.

Two records run outside CI. The calibrated wake under 150 mV at 1 GHz (`make wake-noisy-1g`, doc/wake_noisy_1g.md) shifted VREF by 0.028 %, 0.0025 % and 0.033 % at tt, ss_cold and ff_hot against a quiet wake, with the leaves extracted and Gear integration, on commit ace5e3c. That commit predates the start-up floor and the flat-step DAC reference, and the run has not been repeated on 3f83ddc. The crossing runs (`make crossings` on commit 7edd16f, whose circuits are those of 3f83ddc, leaves extracted) are recorded in doc/crossings.md. Function, wake time, VALID, power-down, psrr, stability, start-up, balance, trim step and the quiet comparator rows hold at every crossing. The peak of VREF during the 5 us wake misses 1.26 V at every crossing (up to 1.461 V at ss_hot_low), SUPOK rises at 1.350 V at ff_rc_high, and trim_range and the comparator's -1 step under ripple miss as at the corners of CI. Each miss is listed in signoff/pending.

The wake transient at tt is shown below (wake bench, leaves extracted, from the CI run above, drawn by doc/plots/plot_wake.py). It shows the start-up, where VREF peaks at 1.251 V at 6.9 us with VDDA already at 1.8 V and settles from there, the six decisions and the settling after CAL falls.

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
