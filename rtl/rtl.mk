# ---------------------------------------------------------------------------
# rtl.mk  Calibration logic co-simulation build and checks
# ---------------------------------------------------------------------------

RTL_SOURCES   := rtl/hantrim_cal.sv rtl/hantrim_logic.sv
COSIM_SOURCES := $(RTL_SOURCES) rtl/hantrim_logic_cosim.sv
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/hantrim_logic.so
RTL_LOG_DIR   := build/rtl

LATCH_CELLS   := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*
SYNTH_SCRIPT  := read_slang $(RTL_SOURCES); synth -top hantrim_logic; \
                 tee -o $(RTL_LOG_DIR)/stat.txt stat; check -assert; \
                 select -assert-none $(LATCH_CELLS)

.PHONY: cosim lint-rtl rtl-tools fsm

rtl-tools:
	@command -v verilator >/dev/null 2>&1 || { echo "rtl.mk: error: verilator is not on PATH" >&2; exit 1; }
	@command -v ngspice   >/dev/null 2>&1 || { echo "rtl.mk: error: ngspice is not on PATH" >&2; exit 1; }

# ------------------------------------------------------------ d_cosim library

cosim: $(COSIM_LIB)

# vlnggen names its output after a .v argument. With .sv sources it writes a
# bare ".so", which is moved into place here. It also returns 0 on failure,
# so the result file is the only reliable status.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/rtl.mk | rtl-tools
	rm -rf $(COSIM_DIR)/work $@
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice -- vlnggen --top-module hantrim_logic_cosim \
		$(abspath $(COSIM_SOURCES)) </dev/null >vlnggen.log 2>&1 || true
	@test -f $(COSIM_DIR)/work/.so || { tail -n 30 $(COSIM_DIR)/work/vlnggen.log >&2; \
		echo "rtl.mk: error: vlnggen did not build the d_cosim library (log: $(COSIM_DIR)/work/vlnggen.log)" >&2; exit 1; }
	mv $(COSIM_DIR)/work/.so $@

# ------------------------------------------------------------ lint and synthesis

lint-rtl: | rtl-tools
	@command -v yosys >/dev/null 2>&1 || { echo "rtl.mk: error: yosys is not on PATH" >&2; exit 1; }
	mkdir -p $(RTL_LOG_DIR)
	verilator --lint-only -Wall --top-module hantrim_logic $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module hantrim_logic_cosim $(COSIM_SOURCES)
	verilator --lint-only -Wall --timing --top-module hantrim_cmp_model model/hantrim_cmp_model.sv
	yosys -q -l $(RTL_LOG_DIR)/synth.log -p '$(SYNTH_SCRIPT)' \
		|| { echo "rtl.mk: error: synthesis check failed, latch or netlist problem (log: $(RTL_LOG_DIR)/synth.log)" >&2; exit 1; }
	@cat $(RTL_LOG_DIR)/stat.txt

# ------------------------------------------------------------ Icarus benches

# The model's timescale is inherited by the RTL, which has no delays, so the
# inheritance warning is turned off. vvp returns 1 on $fatal, and each log
# is printed whether the run passed or not.
FSM_DIR     ?= build/fsm
FSM_MODEL   := model/hantrim_cmp_model.sv
FSM_BENCHES := hantrim_fsm_tb hantrim_reset_tb

fsm: $(FSM_BENCHES:%=$(FSM_DIR)/%.vvp)
	@for bench in $(FSM_BENCHES); do \
		vvp -n $(FSM_DIR)/$$bench.vvp >$(FSM_DIR)/$$bench.log 2>&1; status=$$?; \
		cat $(FSM_DIR)/$$bench.log; \
		test $$status -eq 0 || { echo "rtl.mk: error: $$bench stopped with status $$status (log: $(FSM_DIR)/$$bench.log)" >&2; exit 1; }; \
	done

$(FSM_DIR)/%.vvp: benches/%.sv $(FSM_MODEL) $(RTL_SOURCES) rtl/rtl.mk
	@command -v iverilog >/dev/null 2>&1 || { echo "rtl.mk: error: iverilog is not on PATH" >&2; exit 1; }
	@mkdir -p $(FSM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(FSM_MODEL) $< $(RTL_SOURCES)
