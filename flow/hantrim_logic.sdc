# ---------------------------------------------------------------------------
# hantrim_logic.sdc  Calibration logic constraints, 8 MHz
# ---------------------------------------------------------------------------

current_design hantrim_logic

# Recovery and removal on the synchronised reset are the reason this block
# is timed at all, so they are switched on here rather than left to the
# tool's default.
set ::sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------ clock
set period 125.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ------------------------------------------------------------ derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------ port environment
set inputs      [get_ports {EN DONE SUPOK CMP}]
set async_ports [get_ports {EN DONE SUPOK}]
set outputs     [get_ports {TRIM[*] CAL RST_CMP VALID}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# ------------------------------------------------------------ port budgets
set_input_delay  -clock clk -max 25.0 [get_ports CMP]
set_input_delay  -clock clk -min  0.0 [get_ports CMP]
set_output_delay -clock clk -max 25.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs

# ------------------------------------------------------------ asynchronous inputs
# EN clears the reset synchroniser and DONE and SUPOK enter the READY
# synchroniser, all with no relation to CLK. Their release is resolved by
# the two flops, so only a route bound is kept and the hold check is dropped.
set_input_delay -clock clk 0.0 $async_ports
set_max_delay 10.0 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports
