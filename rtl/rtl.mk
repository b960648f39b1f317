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

.PHONY: cosim lint-rtl rtl-tools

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
	yosys -q -l $(RTL_LOG_DIR)/synth.log -p '$(SYNTH_SCRIPT)' \
		|| { echo "rtl.mk: error: synthesis check failed, latch or netlist problem (log: $(RTL_LOG_DIR)/synth.log)" >&2; exit 1; }
	@cat $(RTL_LOG_DIR)/stat.txt
