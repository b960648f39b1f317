# Hantrim real-number model

## 1. Equations

hantrim_model.sv gives settled VREF from the core's own equations, with parameters fitted at one corner from simulations of the blocks at that corner. Temperatures are in kelvin inside the model and VT is kT/q.

| Quantity | Equation |
|----------|----------|
| ideality of the pnp | n(T) = N0 + N1 (T - T0) |
| saturation current | ln IS(T) = LN_IS0 + XTI ln(T/T0) - (EG q/k)(1/T - 1/T0) |
| PTAT term | dVEB = n VT ln 8, the design's area ratio of Q2 to Q1 |
| loop current | I = dVEB / R3(T), with R3(T) = R3_0 (1 + R3_TC1 dT + R3_TC2 dT^2) |
| emitter voltage of Q1 | VEB1 = n VT (ln I - ln IS(T)) |
| core top, taps balanced | VBG0 = VEB1 + RATIO dVEB, where RATIO = (Ra + Rb)/R3 |
| tap difference at a code | VIN(code), piecewise linear through the codes 0, 32 and 63 |
| settled output | VREF = KDIV (VBG0 + GAIN VIN(code)) + SUPPLY_GAIN (VDDA - VDD0) |

The area ratio is the design's 8 and is never fitted. The PTAT term is therefore what four Q1 units and 32 Q2 units give if Q2 is drawn and wired as intended, and a wrong Q2 shows as a difference between the model and the macro.

The comparator (hantrim_cmp_model.sv) sees the residual offset VIN(32) + step (code - 32) during CAL and answers high when the trial code is too high. Its decision is valid 200 ns after RST_CMP falls. The wake is a timeline. VREF reaches its mid-code value at READY, stays there while CAL holds G2, and settles to the final code with the closed-loop time constant once the search has closed. VALID comes 96 clocks after READY, which are two synchroniser flops, IDLE, 32 clocks of settle, 4 of preparation, 24 of search, CLOSE and 32 of hold.

## 2. Parameters

The model bench (`model` in signoff/hantrim.toml, model/model_bench.py) runs the decks in benches/model through signoff's header and netlist at the corner, so the core leaves are the extracted ones.

| Deck | What it runs | Parameters |
|------|--------------|------------|
| search.sp | macro and FSM from the settled point, transistor search | searched code, settling after CAL (TAU_US) |
| core.sp | macro at the codes 0, 32, 63 and the searched code, a forced tap difference of +/- 0.5 mV and VDDA +/- 50 mV, 20 us each | VIN_CODE0, VIN_CODE32, VIN_CODE63, GAIN, SUPPLY_GAIN, and the transistor VREF at the four codes |
| pnp.sp | hantrim_pnp at the loop current (PTAT) and at an eighth of it, -20 C to 110 C | N0, N1, LN_IS0, XTI, EG |
| res.sp | hantrim_res held at the core's levels, -20 C to 110 C | RATIO, R3_0, R3_TC1, R3_TC2, KDIV |
| startup.sp | core from a 5 us ramp at code 32 | READY_US (later of DONE and SUPOK) |

The core is settled by a transient rather than by a DC solution, because the operating point of the whole macro at ss_cold needs gmin and source stepping and was not reliable to 0.1 mV there. The bench writes the parameters to hantrim_model_params.svh in its run folder and runs hantrim_model_tb.sv in Icarus with the RTL of the calibration logic. It prints the fitted figures, the transistor and model VREF at each code, and vref_error_mv, the worst difference of the four, which the model row holds at 2 mV.

## 3. Records

The same Icarus run writes VREF at every code at the corner (model_vref_code.csv) and the calibrated VREF from -20 C to 110 C in 10 C steps (model_vref_temperature.csv). `make model-plots` draws both from a signoff spec folder and prints the model against the tc bench's calibrated points at each of its ten temperatures, which is the transistor check of the temperature record.
