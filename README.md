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

Every figure below comes from the schematic (no layout is drawn yet) and names the command that made it. The runs are `signoff sim signoff/hantrim.toml BENCH --corner CORNER` unless stated otherwise; the values are read from that run's log.

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed in signoff/pending, which `signoff run` prints.

## 3. Running it

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its vlnggen script, Verilator, Yosys, Python 3 with NumPy, and the sign-off command `signoff`. signoff is the project's sign-off: only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. Each make target below stops with a clear message and a non-zero exit when `PDK_ROOT`, ngspice, Verilator or signoff is missing.

The wake simulation at typical, with the FSM in the loop, prints VREF (`vref_v`), the wake time (`wake_us`) and the supply current with the clock stopped (`idd_ua`):

    make wake

The tests (unit tests, RTL lint and synthesis check, and `signoff run` on each configuration in signoff/) are run with:

    make test

CI runs exactly `make test` from .ci/run.

## 4. Repository

The folders are listed below.

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a leaf, hantrim_core.spice above them; hantrim_res.spice is written by gen_res.py |
| benches/ | ngspice testbenches, one a bench name of signoff/hantrim.toml |
| rtl/ | calibration FSM, its top and the d_cosim wrapper, with rtl.mk |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes and plots |
| tests/ | unit tests of the project's scripts and make targets |
