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
| VALID | out       | high once VREF has settled after calibration |

## 2. Results

All figures in this section come from one run, `.ci/run` (which calls `make test`) on a fresh clone of commit 0d2c83e with an empty HOME, unless a sentence names another run. They are read from build/signoff/hantrim/spec/values.csv and the run logs of that run. In every bench hantrim_pnp, hantrim_res and hantrim_pair are extracted from their layouts, while hantrim_opamp, hantrim_bias, hantrim_startup and hantrim_cmp are simulated from their schematics, so the column "Netlist" reads "leaves extracted". signoff prints these figures as schematic, because the macro as a whole is not drawn yet. The whole CI run took 48 min of wall time on 8 cores, one ngspice thread a run, while `make wake-noisy-1g` took three more cores of the same machine for its first 16 minutes. The datasheet, doc/datasheet.md, gives every row of the specification and of the project at the three corners, with the curves of VREF against temperature, PSRR, EMI shift, noise and output impedance against frequency, the wake and interface timing, and the model. The main figures are given below.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|-----|--------|-------|----|---------|--------|---------|
| function_tt, function | wake.vref_v | 1.188 to 1.212 V at tt, 1.176 to 1.224 V | 1.2021 V | 1.2014 V | 1.1969 V | leaves extracted |
| wake_time | wake.wake_us | at most 25 us | 17.4 us | 20.8 us | 16.7 us | leaves extracted |
| valid_time | wake.valid_us | at most 25 us | 19.9 us | 23.2 us | 17.0 us | leaves extracted |
| supply_current | wake.idd_ua | at most 30 uA at tt | 18.5 uA | | | leaves extracted |
| power_down | powerdown.ipd_na | at most 200 nA at ff_hot | | | 122 nA | leaves extracted |
| tc | tc.tc_ppm | at most 50 ppm/C | 25.5 ppm/C | 25.0 ppm/C | 26.5 ppm/C | leaves extracted |
| spread | trim.vref_v, 30 samples | sigma/mean at most 0.5 % | 0.26 % | | | leaves extracted |
| stability | stb.pm_deg, 1 pF and 10 pF | at least 45 deg | 68.9, 70.2 deg | 72.8, 73.4 deg | 62.8, 63.7 deg | leaves extracted |
| psrr | psrr.psrr_db at 1 MHz | at least 25 dB | 37.5 dB | 35.2 dB | 34.2 dB | leaves extracted |
| emi_shift | emi.shift_pct, worst of 10 MHz, 100 MHz and 1 GHz | at most 1 % | 0.0093 % | 0.012 % | 0.018 % | leaves extracted |
| wake_under_injection | wake_noisy.shift_pct, worst of 10 and 100 MHz | at most 1 % | 0.172 % | 0.159 % | 0.176 % | leaves extracted |
| noise_1hz | noise.vn_1hz_uv | reported | 41.9 uV/rtHz | 40.8 uV/rtHz | 43.0 uV/rtHz | leaves extracted |
| model | model.vref_error_mv | at most 2 mV | 0.59 mV | 0.33 mV | 0.85 mV | leaves extracted |
| vref_dc_load | zout.max_load_na | at least 40 nA | 48.9 nA | 44.0 nA | 54.1 nA | leaves extracted |
| fsm_bench, fsm_reset | fsm.failures, unknown_outputs | 0 | 0, 0 | | | RTL, Icarus |
| flow_route, flow_setup, flow_hold | flow.route_violations, setup_slack_ns, hold_slack_ns | 0, at least 0 ns | 0, 9.04 ns, 0.093 ns | | | routed hantrim_logic, slow and fast Liberty |
| trim_step | offset.lsb_uv | at most 80 uV | 75.8 uV | 74.2 uV | 78.3 uV | leaves extracted |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 4.78 mV (out of reach) | 4.67 mV (out of reach) | 4.93 mV (out of reach) | leaves extracted |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 1 | 0 (open) | 1 | leaves extracted |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (open) | 0 | 1 (open) | leaves extracted |

The flow times its own slow and fast Liberty corners, so its figures stand in the tt column (flow/README.md). The model is fitted at each corner from simulations of the pnp array, the resistor array and the core, and is compared with the macro at the code of a transistor search and at codes 0, 32 and 63 (model/README.md). The calibrated code of the 30 mismatch samples of the trim bench at tt lies between 17 and 40 (mean 29.4, sample standard deviation 5.8 codes).

Three rows are not met. trim_range is out of reach with six bits, because the step and the range leave a window of under 1 % against a process spread of 5 % (doc/design_review.rst Section 3, three attempts in doc/failures/trim-range-window.md). The comparator, driven through the real first stage, misreads one step under 150 mV at 10 MHz at some ripple phases, because the first stage puts 49 to 68 nA of ripple current into G1 (three attempts in doc/failures/cmp-ripple-first-stage-charge.md). In the calibrated wakes under 150 mV at 10 and 100 MHz the final code differed by one from the quiet wake in five of the six runs, and VREF moved by at most 0.176 %. Each miss stands in signoff/pending, which `signoff run` prints.

The four planted faults were caught in the same run: miller_switch_phase (the Miller switch on the wrong phase) by stability, q2_seven_units (Q2 wired as 28 units in the schematic and the layout script) by model with errors of 31.6 to 48.0 mV, cmp_sampled_early (CMP sampled one clock early) by fsm_bench, and pair_gate_on_inp (a layout slip in the input pair) by LVS of signoff/hantrim_pair.toml.

The three drawn leaves each have a configuration of kind analog, run in the same CI run. Each is clean in the KLayout deck and in Magic's full rules and matches its schematic in LVS. Their rows are given below.

| Configuration | Row | Figure, 30 samples at tt | Limit | Verdict |
|---------------|-----|--------------------------|-------|---------|
| signoff/hantrim_pair.toml | pair_offset_sigma | 0.289 mV | at most 0.35 mV | PASS |
| signoff/hantrim_pnp.toml | pnp_ratio_sigma | 0.053 % | at most 0.13 % | PASS |
| signoff/hantrim_res.toml | divider_ratio_sigma, rb_ratio_sigma | 0.0027 %, 0.028 % | at most 0.1 %, at most 0.06 % | PASS |

Two records run outside CI. The calibrated wake under 150 mV at 1 GHz (`make wake-noisy-1g`, doc/wake_noisy_1g.md) shifted VREF by 0.026 %, 0.0016 % and 0.030 % at tt, ss_cold and ff_hot against a quiet wake, at the same code, with the leaves extracted, on commit b7c4dba. The supply-good start of 0b171e1 came after that run. The crossing runs are recorded in doc/crossings.md. At the five crossings SUPOK now rises at 1.520 to 1.536 V, and VREF peaks above 1.26 V only at ss_rc_low (1.282 V). trim_range and the comparator's -1 step under ripple also miss there. Each miss is listed in signoff/pending.

Note that the offset and cmp benches find their operating point only through ngspice's transient fallback at some corner, which signoff notes in its report. The model bench settles the core by a transient for that reason.

The wake transient at tt is shown below (wake bench, leaves extracted, from the CI run above, drawn by doc/plots/plot_wake.py). It shows the start-up, where VREF peaks at 1.212 V with VDDA already at 1.8 V, the six decisions while CAL holds G2, and the settling after CAL falls.

![Wake at tt](doc/plots/wake_tt.png)

## 3. Running it

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its vlnggen script, Verilator, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), Magic, Python 3 with NumPy and Matplotlib (give another interpreter with `PYTHON=`), and the sign-off command `signoff`, which also runs KLayout and Netgen for the drawn leaves. signoff is the project's sign-off: only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. Each make target below stops with a clear message and a non-zero exit when `PDK_ROOT` or one of these tools is missing.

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
