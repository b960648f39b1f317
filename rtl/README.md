# Hantrim calibration logic

## 1. Design

The calibration logic trims the op-amp offset with a 6-bit successive-approximation search and then releases the loop. It runs from the 8 MHz clock on the logic supply. `hantrim_logic` combines DONE and SUPOK into READY through a two-flop synchroniser, because both come from the analog domain with no relation to CLK, and instantiates the sequencer `hantrim_cal`. EN low resets every flop asynchronously.

Once READY is seen high, the FSM waits 8 clocks with CAL low, so the closed loop settles and the hold capacitor on G2 captures its working point. CAL and RST_CMP then rise for four clocks while the inputs move to VCM and the comparator is reset. Each bit then takes four clocks, MSB first. The first clock puts the trial code on TRIM with RST_CMP high, the next two integrate, and CMP is sampled on the fourth clock edge of the bit. CMP high means that the trial code is too high, so the bit under test is cleared, and CMP low keeps it. After the sixth bit RST_CMP is high for one more clock with the final code, so the first stage is brought to the level of G2 before CAL falls. VALID rises 72 clocks after CAL falls, which gives the reference time to settle. The outputs are held when the clock is stopped.

If READY falls before VALID, the search is abandoned and TRIM returns to mid code. If READY falls after VALID, VALID drops. In both cases a new search starts when READY returns.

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
| VALID     | out       | reference settled after calibration                 |

## 3. Sequence

The sequencer states and their outputs are given in the table below. Every output is registered.

| State  | Clocks | TRIM             | CAL | RST_CMP           | VALID |
|--------|--------|------------------|-----|-------------------|-------|
| IDLE   | until READY | 100000      | 0   | 0                 | 0     |
| SETTLE | 16     | 100000           | 0   | 0                 | 0     |
| PREP   | 4      | 100000           | 1   | 1                 | 0     |
| SEARCH | 24     | trial, then decided | 1 | 1 in the first clock of each bit | 0 |
| CLOSE  | 1      | final code       | 1   | 1                 | 0     |
| HOLD   | 72     | final code       | 0   | 0                 | 0     |
| LOCKED | held   | final code       | 0   | 0                 | 1     |

The resulting timing is summarised below.

| Interval                                  | Clocks     | Time at 8 MHz    |
|-------------------------------------------|------------|------------------|
| READY change to the sequencer             | 2 to 3     | 0.25 to 0.375 us |
| CAL high                                  | 29         | 3.625 us         |
| CAL falling to VALID rising               | 72         | 9.0 us           |
| READY rising to VALID rising              | 119 to 120 | 14.875 to 15.0 us |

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
| lint-rtl | Verilator lint with -Wall, Yosys synthesis that fails on any latch   |

## 5. Testbench

benches/cosim.sp runs the library in ngspice with a stand-in comparator. The stand-in decodes TRIM and answers CMP high when the code is above a target code. It gives the wrong answer until 180 ns after RST_CMP falls, so a decision sampled before the fourth edge of a bit is caught. The deck prints the figures below.

| Figure      | Expected | Check                                                        |
|-------------|----------|--------------------------------------------------------------|
| code_0      | 0        | final code for target 0, clock stopped after VALID           |
| code_45     | 45       | final code for target 45                                     |
| code_63     | 63       | final code for target 63                                     |
| cal_clocks  | 29       | CAL high time                                                |
| hold_clocks | 72       | CAL falling to VALID rising                                  |
| rst_pulses  | 7        | RST_CMP pulses in one calibration                            |
| valid_us    | 14.875 to 15.0 | READY rising to VALID rising, worst of the three runs  |
| restarts_ok | 1        | DONE lost during the search and SUPOK lost after VALID       |
| reset_ok    | 1        | reset values before EN and while EN is low                   |
| rerun_ok    | 1        | EN toggled with DONE and SUPOK high, new search to a new target |

A code figure reads -1 when VALID is low at the end of the run or the outputs moved after the clock stopped.
