# Hantrim

Hantrim is a 1.2 V bandgap reference hard macro for the always-on domain of a SKY130 chip. On every wake it starts from a 5 us supply ramp, calibrates its op-amp offset with a 6-bit successive-approximation search and delivers VREF within 25 us. Its op-amp inputs see balanced RC networks, so that 150 mV of supply interference up to 1 GHz does not rectify into a shift of VREF.

## 1. Block diagram

The analog blocks are hand-written SPICE subcircuits in circuits/, one a file. The calibration FSM is synthesisable SystemVerilog in rtl/ and runs from an 8 MHz clock on VDDD.

```
                 VDDA
   ┌───────────────┼────────────────┬──────────────────────────────┐
hantrim_startup  hantrim_bias      hantrim_opamp                   │
 pulls G2 low     VBN, VBC, VCM,    pair (hantrim_pair), mirror,   MP_OUT
 until DONE;      IDAC from the     trim DAC, cascodes, Cc, hold   │
 DONE, SUPOK      core current      INP/INN ◄─ TAPP, TAPN or VCM   ├──► VBG (about 1.235 V)
                                     ▲          G1 ──► hantrim_cmp ──CMP──► hantrim_cal (rtl/)
                                     └──── TRIM[5:0], CAL, RST_CMP ◄───────────┘
 hantrim_res:  VBG ─ Ra1 ─ TAPP ─ Rb1 ─ X          VBG ─ Ra2 ─ TAPN ─ Rb2 ─ Y ─ R3 ─ Z
               VBG ─ Rtop ─ VREF pin ─ Rbot ─ VSSA
 hantrim_pnp:  Q1 (1 unit) at X, padded to match Z    Q2 (8 units) at Z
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

Every figure below comes from the schematic: every analog block as transistors, the FSM in d_cosim where the bench needs it. No layout is drawn yet, so no figure is from an extracted layout. All figures come from one run, `signoff run signoff/hantrim.toml` as called by `make test` in .ci/run on a fresh clone of commit 44b05af, and are read from the logs of that run at the corners of each row. The same run on a fresh clone of 148f25a, which changed only the documents and the planted-fault patch, gave the same values in report.json and in the wake, wake_noisy, wake_slow and enwake logs that were compared, and ended in SIGNOFF OPEN with exit 0.

The table below gives the specification's rows.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|-----|--------|-------|----|---------|--------|
| function_tt, function | wake.vref_v | 1.188 to 1.212 V at tt, 1.176 to 1.224 V | 1.2071 V | 1.2086 V | 1.2026 V |
| wake_time | wake.wake_us | at most 25 us | 14.4 us | 17.2 us | 14.7 us |
| supply_current | wake.idd_ua | at most 30 uA at tt | 14.7 uA | (11.7 uA) | (20.0 uA) |
| power_down | powerdown.ipd_na | at most 200 nA at ff_hot | | | 84 nA |
| spread | trim.vref_v, 30 samples | sigma/mean at most 0.5 % | 0.33 % (mean 1.2062 V, codes 16 to 40) | | |
| stability | stb.pm_deg, 1 pF and 10 pF | at least 45 deg | 74.9, 77.4 deg | 78.8, 80.1 deg | 68.5, 71.6 deg |
| startup | startup.vref_v, 5 us and 1 ms ramps | 1.14 to 1.26 V | 1.2008, 1.2008 V | 1.1993, 1.1993 V | 1.1977, 1.1977 V |
| emi_shift at 10 MHz | emi.shift_pct | at most 1 % | 0.0002 % | 0.0000 % | 0.0003 % |
| emi_shift at 100 MHz | emi.shift_pct | at most 1 % | 0.0003 % | 0.0002 % | 0.0007 % |
| emi_shift at 1 GHz | emi.shift_pct | at most 1 % (stretch 0.3 %) | 0.0075 % | 0.0038 % | 0.0139 % |
| emi_refire | emi.refires | 0 | 0 | 0 | 0 |
| psrr | psrr.psrr_db at 1 MHz | at least 25 dB | 29.3 dB | 28.4 dB | 26.7 dB |
| tc | tc.tc_ppm | at most 50 ppm/C | not built | | |
| model | model.vref_error_mv | at most 2 mV | not built | | |
| noise | noise.vn_1hz_uv, vn_0p1_10hz_uv | reported | not built | | |
| fsm_bench, fsm_reset | fsm.failures, unknown_outputs | 0 | not built | | |
| flow rows | flow.* | 0 violations, slack at least 0 | not built | | |

The startup, emi, psrr and stb figures are taken at the fixed mid-scale trim code 32; the wake, wake_noisy, wake_slow and enwake figures come from the calibrated loop with the FSM.

The emi figures sit beside the pair's ripple from the balance bench (ac analysis, ripple at the pair as a share of the VDDA ripple, tt):

| Frequency | emi shift | vd | vcs |
|-----------|-----------|----|-----|
| 1 MHz | | 0.155 % | 1.27 % |
| 10 MHz | 0.0002 % | 0.0017 % | 0.175 % |
| 100 MHz | 0.0003 % | 0.0278 % | 0.167 % |
| 1 GHz | 0.0075 % | 0.0501 % | 0.194 % |

The project's own rows are checks taken from the design review. Their figures from the same run are given below.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|-----|--------|-------|----|---------|--------|
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.001 mV | 0.007 mV | 0.019 mV |
| valid_time | wake.valid_us | at most 25 us | 21.7 us | 23.7 us | 20.7 us |
| wake_by_enable | enwake.wake_us, EN low 2 us and 20 us | at most 25 us | 13.5, 13.5 us | 13.0, 13.0 us | 14.7, 14.7 us |
| wake_slow_ramp | wake_slow.vref_v, 1 ms ramp | 1.176 to 1.224 V | 1.2071 V (code 29) | 1.2086 V (code 27) | 1.2026 V (code 30) |
| wake_under_injection | wake_noisy.shift_pct, 10 MHz and 100 MHz | at most 1 % | 0.173 %, 0.172 % | 0.315 %, 0.015 % | 0.000 %, 0.412 % |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.532 V | 1.530 V | 1.534 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 |
| balance_vd | balance.vd_pct_1g | at most 1 % | 0.050 % | 0.055 % | 0.057 % |
| trim_step | offset.lsb_uv | at most 80 uV | 78.9 uV | 71.0 uV | 93.1 uV (open) |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 4.97 mV (open) | 4.47 mV (open) | 5.87 mV |
| fsm_cosim | cosim.rerun_ok | 1 | 1 | | |
| fsm_cosim_restart | cosim.restarts_ok | 1 | 1 | | |
| cmp_plus_1lsb | cmp.cmp_p1 | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb | cmp.cmp_m1 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (open) | 1 (open) | 1 (open) |

The wake_under_injection figures compare the calibrated VREF of a wake with 150 mV on VDDA from start to end against a quiet wake at the same corner. The search ends at code 30 against 29 quiet at tt (both frequencies), 25 against 27 at ss_cold and 10 MHz, and 28 against 30 at ff_hot and 100 MHz. The 1 GHz case is not run (about an hour a corner) and is on the pending list. The supok_threshold figures come from the detect bench, whose stand-in core holds VBG at 1.22 V. The rows marked open are on the pending list with their reasons: doc/design_review.rst explains why trim_step and trim_range cannot both hold with six bits, and doc/failures/cmp-calibration-under-ripple.md gives the three attempts on cmp_minus_1lsb_ripple.

The wake transient at tt is shown below (wake bench, schematic, from `make wake` and `make plots`). It shows the start-up, the six decisions and the settling of VREF.

![Wake at tt](doc/plots/wake_tt.png)

The wall time of one run of each bench at tt in the same CI run is given below. It is read from the times of each run's files, with one ngspice thread a run and other runs in parallel on the eight cores.

| Bench | Time of one run |
|-------|-----------------|
| wake | 99 s |
| wake_noisy, 10 MHz and 100 MHz (noisy and quiet wake) | 157 s and 576 s |
| wake_slow (1 ms ramp) | 1093 s |
| enwake, EN low 2 us and 20 us | 125 s and 150 s |
| trim, one sample | 27 to 45 s |
| emi, 10 MHz, 100 MHz and 1 GHz | 10 s, 99 s and 927 s |
| startup, 5 us and 1 ms | 34 s and 17 s |
| cmp | 30 s |
| detect | 19 s |
| stb, psrr, balance, offset, cosim | 3 s or less each |
| powerdown (ff_hot only) | 16 s |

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
