# ---------------------------------------------------------------------------
# Makefile  Hantrim build, simulation and tests
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-tools wake model model-plots flow test unit signoff layout netlists plots datasheet-plots layout-plots clean crossings wake-noisy-1g

all: cosim

# ------------------------------------------------------------ tools
check-tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A models under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@for tool in ngspice verilator iverilog vvp yosys openroad magic signoff; do \
		command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not on PATH; Hantrim needs it to draw, simulate and sign off" >&2; exit 1; }; \
	done

# ------------------------------------------------------------ layout
# Magic returns 0 even when a script stops on a Tcl error, so the GDS that
# the script writes last is the only reliable status.
LAYOUT_CELLS := hantrim_pnp hantrim_res hantrim_pair
MAGIC_RC      = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl | check-tools
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/layout/$*.log 2>&1 || true
	@test -f $@ || { tail -n 20 build/layout/$*.log >&2; \
		echo "error: magic did not write $@ (log: build/layout/$*.log)" >&2; exit 1; }

# ------------------------------------------------------------ main simulation
wake: check-tools cosim
	signoff sim signoff/hantrim.toml wake --corner tt

# ------------------------------------------------------------ model
# The model bench fits the real-number model at a corner and compares it
# with the macro. Its records and the tc bench's points make two plots.
MODEL_SPEC ?= build/signoff/hantrim/spec
MODEL_RUN  ?=

model: check-tools cosim layout
	signoff sim signoff/hantrim.toml model --corner tt

model-plots:
	$(PYTHON) doc/plots/plot_model.py $(MODEL_SPEC) --out doc/plots --run "$(MODEL_RUN)"

# ------------------------------------------------------------ logic flow
flow:
	$(PYTHON) flow/run_flow.py

# ------------------------------------------------------------ runs outside CI
# Both write signoff's output beside their run folder and keep its exit
# status, so a failed run still leaves its log and results.
CROSSINGS        := sweeps/hantrim_crossings.toml
CROSSING_BENCHES := stb dacstb psrr balance offset cmp detect startup powerdown wake
CROSSING_CORNERS := ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low
CROSSINGS_OUT    := build/signoff/hantrim_crossings

WAKE_1G         := sweeps/hantrim_wake_1g.toml
WAKE_1G_CORNERS := tt,ss_cold,ff_hot
WAKE_1G_OUT     := build/signoff/hantrim_wake_1g
WAKE_1G_DOC     := doc/wake_noisy_1g.md

crossings: check-tools cosim layout
	@mkdir -p build/signoff
	signoff sim -j 8 --out $(CROSSINGS_OUT) $(CROSSINGS) $(CROSSING_BENCHES) \
		--corner $(CROSSING_CORNERS) > $(CROSSINGS_OUT).log 2>&1; \
	status=$$?; cat $(CROSSINGS_OUT).log; exit $$status

wake-noisy-1g: check-tools cosim layout
	@mkdir -p build/signoff
	commit=$$(git describe --always --dirty); \
	signoff sim -j 3 --out $(WAKE_1G_OUT) $(WAKE_1G) wake_noisy --at fin=1e9 \
		--corner $(WAKE_1G_CORNERS) > $(WAKE_1G_OUT).log 2>&1; \
	status=$$?; cat $(WAKE_1G_OUT).log; \
	$(PYTHON) sweeps/collect_runs.py $(WAKE_1G_OUT) $(WAKE_1G_OUT).log $(WAKE_1G_DOC) \
		--bench wake_noisy --corners $(WAKE_1G_CORNERS) \
		--figures vref_v,trim_code,vref_quiet_v,trim_code_quiet,shift_pct \
		--title "Calibrated wake under 1 GHz supply injection" \
		--command "make wake-noisy-1g" --commit "$$commit" || exit 1; \
	exit $$status

# ------------------------------------------------------------ tests
unit:
	$(PYTHON) tests/run.py

# The open items are printed first, whatever the verdicts below; signoff
# prints only those under which something fails.
signoff: check-tools cosim layout
	@test -f signoff/pending || { echo "error: signoff/pending is missing" >&2; exit 1; }
	@echo "== open items, signoff/pending ($$(grep -c . signoff/pending) rows)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: check-tools cosim lint-rtl unit layout signoff
	@echo "test: unit tests, RTL lint and signoff run on $(words $(CONFIGS)) configuration(s) finished"

# ------------------------------------------------------------ generated files
netlists:
	$(PYTHON) circuits/gen_res.py

plots:
	$(PYTHON) doc/plots/plot_wake.py build/signoff/hantrim.sim.wake/spec/wake/tt/wake_waveforms.txt doc/plots/wake_tt.png

# The datasheet's table and curves come from one signoff output folder, by
# default the last whole run. The tc, psrr, noise and zout curves may come
# from other folders (DATASHEET_CURVES), each holding a bench and corner once.
# The labels name the runs in the table and in every figure.
DATASHEET_RUN    ?= build/signoff/hantrim
DATASHEET_LABEL  ?= signoff run in $(DATASHEET_RUN) on $(shell git rev-parse --short HEAD)
DATASHEET_CURVES ?= $(DATASHEET_RUN)
CURVES_LABEL     ?= $(DATASHEET_LABEL)
CURVE_RUNS        = $(foreach run,$(DATASHEET_CURVES),--run $(run))
CURVE             = $(PYTHON) doc/plots/plot_curves.py

datasheet-plots:
	$(PYTHON) doc/plots/datasheet_table.py $(DATASHEET_RUN)/spec/values.csv doc/datasheet.md \
		--run "$(DATASHEET_LABEL)"
	$(CURVE) tc doc/plots/datasheet_tc.png $(CURVE_RUNS) --title "Calibrated VREF against temperature" \
		--label "tc bench, $(CURVES_LABEL), leaves extracted"
	$(CURVE) psrr doc/plots/datasheet_psrr.png $(CURVE_RUNS) --title "PSRR, VDDA to VREF, 10 pF, code 32" \
		--label "psrr bench, $(CURVES_LABEL), leaves extracted"
	$(CURVE) noise doc/plots/datasheet_noise.png $(CURVE_RUNS) --title "VREF noise density, code 32" \
		--label "noise bench, $(CURVES_LABEL), leaves extracted"
	$(CURVE) zout doc/plots/datasheet_zout.png $(CURVE_RUNS) --title "VREF output impedance, 10 pF, code 32" \
		--label "zout bench, $(CURVES_LABEL), leaves extracted"
	$(CURVE) emi doc/plots/datasheet_emi.png --values $(DATASHEET_RUN)/spec/values.csv \
		--title "VREF shift under 150 mV on VDDA at 1.8 V" \
		--label "emi bench, $(DATASHEET_LABEL), leaves extracted"
	$(PYTHON) doc/plots/plot_wake.py $(DATASHEET_RUN)/spec/wake/tt/wake_waveforms.txt doc/plots/wake_tt.png \
		--title "Wake at tt, wake bench, $(DATASHEET_LABEL), leaves extracted"
	$(PYTHON) doc/plots/plot_model.py $(DATASHEET_RUN)/spec --out doc/plots --run "model bench, $(DATASHEET_LABEL)"

# Layout pictures need KLayout's Python module, which PYTHON_EXE has here.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout-plots: layout
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/hantrim_pnp.gds doc/plots/layout_pnp.png
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/hantrim_res.gds doc/plots/layout_res.png --window 878,-6,948,36
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/hantrim_pair.gds doc/plots/layout_pair.png

clean:
	rm -rf build

include rtl/rtl.mk
