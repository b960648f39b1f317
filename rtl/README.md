# Hantrim calibration logic

## 1. Design

The calibration logic trims the op-amp offset with a 6-bit successive-approximation search and then releases the loop. It runs from the 8 MHz clock on the logic supply. `hantrim_logic` holds two synchronisers and instantiates the sequencer `hantrim_cal`.

EN low clears the two flops of the reset synchroniser at once, and through them every other flop. The release is taken through both flops on CLK, so every flop of the sequencer leaves reset on the same clock edge, one to two clocks after EN rises. DONE and SUPOK come from the analog domain with no relation to CLK. They are combined into READY ahead of a second two-flop synchroniser, so a skew between them costs at most one clock. That synchroniser is held in reset with the sequencer.

Once READY is seen high, the sequencer waits 32 clocks with CAL low, so the closed loop settles and the hold capacitor on G2 captures its working point. CAL and RST_CMP then rise for four clocks while the inputs move to VCM and the comparator is reset. Each bit then takes four clocks, MSB first. The first clock puts the trial code on TRIM with RST_CMP high, the next two integrate, and CMP is sampled on the fourth clock edge of the bit, two clocks after RST_CMP falls. CMP high means that the trial code is too high, so the bit under test is cleared, and CMP low keeps it. After the sixth bit RST_CMP is high for one more clock with the final code, so the first stage is brought to the level of G2 before CAL falls. VALID rises 32 clocks after CAL falls, which gives the reference time to settle. The outputs are held when the clock is stopped.

If READY falls before VALID, the search is abandoned and TRIM returns to mid code. If READY falls after VALID, VALID drops. In both cases the outputs take their reset values on the third clock edge after READY falls, and a new search starts when READY returns.

## 2. Ports

The ports of `hantrim_logic` are listed below. `hantrim_cal` has the same outputs, with READY in place of DONE and SUPOK.

| Port      | Direction | Description                                         |
|-----------|-----------|-----------------------------------------------------|
| CLK       | in        | 8 MHz clock                                         |
| EN        | in        | enable, low is an asynchronous reset                |
| DONE      | in        | start-up done, asynchronous                         |
| SUPOK     | in        | supply good, asynchronous                           |
| CMP       | in        | comparator decision, high when the trial is too high |
| TRIM[5:0] | out       | trim code                                           |
| CAL       | out       | calibration mode                                    |
| RST_CMP   | out       | comparator reset phase                              |
| VALID     | out       | rises 32 clocks after CAL falls                     |

## 3. Sequence

The sequencer states and their outputs are given in the table below. Every output is registered.

| State  | Clocks      | TRIM                | CAL | RST_CMP                          | VALID |
|--------|-------------|---------------------|-----|----------------------------------|-------|
| IDLE   | until READY | 100000              | 0   | 0                                | 0     |
| SETTLE | 32          | 100000              | 0   | 0                                | 0     |
| PREP   | 4           | 100000              | 1   | 1                                | 0     |
| SEARCH | 24          | trial, then decided | 1   | 1 in the first clock of each bit | 0     |
| CLOSE  | 1           | final code          | 1   | 1                                | 0     |
| HOLD   | 32          | final code          | 0   | 0                                | 0     |
| LOCKED | held        | final code          | 0   | 0                                | 1     |

The resulting timing is summarised below. A time from an asynchronous input spans one clock, because the input may change anywhere in a clock period.

| Interval                                       | Clocks   | Time at 8 MHz        |
|------------------------------------------------|----------|----------------------|
| EN rising to the release of the reset          | 1 to 2   | 0.125 to 0.25 us     |
| READY change to the sequencer                  | 2 to 3   | 0.25 to 0.375 us     |
| CAL high                                       | 29       | 3.625 us             |
| CAL falling to VALID rising                    | 32       | 4.0 us               |
| READY rising to VALID rising                   | 95 to 96 | 11.875 to 12.0 us    |
| EN rising to VALID rising, with READY high     | 97 to 98 | 12.125 to 12.25 us   |

After reset TRIM is 100000 and CAL, RST_CMP and VALID are low.

## 4. Co-simulation

ngspice loads the logic as a d_cosim model built by Verilator. The wrapper `hantrim_logic_cosim` has one input vector and one output vector, because vlnggen orders separate ports on its own. d_cosim connects vector bits MSB first, so the deck lists the nodes in the order of the table below.

| Position in the deck | Input bit | Signal | Output bit | Signal  |
|----------------------|-----------|--------|------------|---------|
| 1                    | in[4]     | CMP    | out[8]     | VALID   |
| 2                    | in[3]     | SUPOK  | out[7]     | RST_CMP |
| 3                    | in[2]     | DONE   | out[6]     | CAL     |
| 4                    | in[1]     | EN     | out[5]     | TRIM[5] |
| 5                    | in[0]     | CLK    | out[4]     | TRIM[4] |
| 6                    |           |        | out[3]     | TRIM[3] |
| 7                    |           |        | out[2]     | TRIM[2] |
| 8                    |           |        | out[1]     | TRIM[1] |
| 9                    |           |        | out[0]     | TRIM[0] |

The make targets are listed below. Outputs are written under build/.

| Target   | Result                                                               |
|----------|----------------------------------------------------------------------|
| cosim    | build/cosim/hantrim_logic.so, from ngspice's vlnggen and Verilator   |
| lint-rtl | Verilator lint with -Wall of the logic and the comparator model, Yosys synthesis that fails on any latch |
| fsm      | build/fsm/, the two Icarus testbenches of Section 6 compiled and run |

## 5. Co-simulation testbench

benches/cosim.sp runs the library in ngspice with a stand-in comparator. The stand-in decodes TRIM and answers CMP high when the code is above a target code. It gives the wrong answer until 180 ns after RST_CMP falls, so a decision sampled before the fourth edge of a bit is caught. The deck prints the figures below.

| Figure      | Expected | Check                                                        |
|-------------|----------|--------------------------------------------------------------|
| code_0      | 0        | final code for target 0, clock stopped after VALID           |
| code_45     | 45       | final code for target 45                                     |
| code_63     | 63       | final code for target 63                                     |
| cal_clocks  | 29       | CAL high time                                                |
| hold_clocks | 32       | CAL falling to VALID rising                                  |
| rst_pulses  | 7        | RST_CMP pulses in one calibration                            |
| valid_us    | 11.875 to 12.0 | READY rising to VALID rising, worst of the three runs  |
| restarts_ok | 1        | DONE lost during the search and SUPOK lost after VALID       |
| reset_ok    | 1        | reset values before EN and while EN is low                   |
| rerun_ok    | 1        | EN toggled with DONE and SUPOK high, new search to a new target |

A code figure reads -1 when VALID is low at the end of the run or the outputs moved after the clock stopped.

## 6. Icarus testbenches

Two self-checking testbenches in benches/ run `hantrim_logic` in Icarus Verilog around the comparator model `hantrim_cmp_model` (model/hantrim_cmp_model.sv). The model takes the residual offset as offset_uv + step_uv (TRIM - 32) and answers CMP high when it is positive. It decides only 200 ns (DECIDE_NS) after RST_CMP falls with CAL high, which is between the third and the fourth clock edge of a bit. Before that it answers the inverted decision, so a sequencer that samples CMP early ends on a wrong code. An unknown value would not serve, because the sequencer's `if` reads X as false and would keep every bit.

`make fsm` compiles both testbenches with `iverilog -g2012` into build/fsm/ and runs them. The sign-off bench fsm runs benches/fsm.sh, which calls the same target in its own run folder and prints the two figures only when both testbenches compiled, ran and printed them. It runs alone with `signoff sim --out build/signoff/fsm signoff/hantrim.toml fsm --corner tt`. The figures are listed below.

| Testbench           | Figure          | Limit | Row       |
|---------------------|-----------------|-------|-----------|
| hantrim_fsm_tb.sv   | failures        | 0     | fsm_bench |
| hantrim_reset_tb.sv | unknown_outputs | 0     | fsm_reset |

hantrim_fsm_tb.sv makes the checks in the table below. DONE, SUPOK and EN change 6 to 121 ns after a clock edge, from a fixed seed. A failed check is printed as a FAIL line, once for each search, and counted in failures.

| Check                                                           | Expected                                           |
|-----------------------------------------------------------------|----------------------------------------------------|
| Final code, for 16 offsets and for one offset inside every code | the largest code whose residual is at most 0, or 0 when none is |
| TRIM, CAL, RST_CMP and VALID after every clock edge            | the sequence of Section 3, with the ideal decisions |
| CAL rising after READY rises, counted in clock edges           | 35th edge                                          |
| CAL rising after EN rises with READY high                      | 37th edge                                          |
| CAL high                                                       | 29 clocks                                          |
| CAL falling to VALID rising                                    | 32 clocks                                          |
| DONE or SUPOK low after each edge of a search                  | reset values from the third edge, then a whole search from mid code |
| EN low after each edge of a search                             | reset values at once, then a whole search by EN    |
| Clock stopped for 23 us after VALID, with the offset reversed  | outputs held                                       |
| Any output change                                              | on a CLK edge, or when EN falls                    |

The 16 offsets have both signs, reach codes 0 and 63 with and without a tie, tie at codes 32 and 42, and lie beyond both ends of the range.

hantrim_reset_tb.sv starts with CLK, EN, DONE and SUPOK unknown. In three wakes (from power-up, after EN low during a search, and after an EN pulse shorter than a clock) it counts the clock edges, from the first after EN rises to the one that raises VALID, at which any output is X or Z. It stops with an error, and prints no figure, if VALID is not high 200 edges after EN rises.

The planted fault tests/faults/cmp_sampled_early.patch samples CMP on the third clock edge of a bit, while the model is still integrating, and the fsm_bench row must fail under it.
