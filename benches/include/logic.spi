* ---------------------------------------------------------------------------
* logic.spi  Calibration logic in d_cosim with VDDD output drivers
* ---------------------------------------------------------------------------
* The FSM runs in Verilator through d_cosim. Its outputs leave through
* transistor buffers on VDDD, so levels and edges follow the logic supply.

.subckt hantrim_logic_io VDDD VSSD CLK EN DONE SUPOK CMP
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL RST_CMP VALID

* ------------------------------------------------------------ FSM
Ain  [CLK EN DONE SUPOK CMP] [clk_d en_d done_d supok_d cmp_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=200p fall_delay=200p

Afsm [cmp_d supok_d done_d en_d clk_d]
+    [valid_d rst_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] fsm
.model fsm d_cosim simulation="$ROOT/build/cosim/hantrim_logic.so" delay=1n

Aout [valid_d rst_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+    [valid_i rst_i cal_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=200p t_fall=200p

* ------------------------------------------------------------ output drivers
XBV valid_i VALID   VDDD VSSD logic_buffer
XBR rst_i   RST_CMP VDDD VSSD logic_buffer
XBC cal_i   CAL     VDDD VSSD logic_buffer
XB5 trim5_i TRIM5   VDDD VSSD logic_buffer
XB4 trim4_i TRIM4   VDDD VSSD logic_buffer
XB3 trim3_i TRIM3   VDDD VSSD logic_buffer
XB2 trim2_i TRIM2   VDDD VSSD logic_buffer
XB1 trim1_i TRIM1   VDDD VSSD logic_buffer
XB0 trim0_i TRIM0   VDDD VSSD logic_buffer

.ends hantrim_logic_io

* Two inverters, about the drive of a small standard cell
.subckt logic_buffer A Y VDDD VSSD
XP1 YB A  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 YB A  VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 Y  YB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XN2 Y  YB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
Cwire Y VSSD 20f  $ route to the macro pin
.ends logic_buffer
