# ---------------------------------------------------------------------------
# Makefile  Hantrim build, simulation and tests
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-tools wake test unit signoff layout netlists plots layout-plots clean

all: cosim

# ------------------------------------------------------------ tools
check-tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A models under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@for tool in ngspice verilator magic signoff; do \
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

# ------------------------------------------------------------ tests
unit:
	$(PYTHON) tests/run.py

signoff: check-tools cosim layout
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

# Layout pictures need KLayout's Python module, which PYTHON_EXE has here.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout-plots: layout
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/hantrim_pnp.gds doc/plots/layout_pnp.png
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/hantrim_res.gds doc/plots/layout_res.png --window 985,-6,1055,36
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/hantrim_pair.gds doc/plots/layout_pair.png

clean:
	rm -rf build

include rtl/rtl.mk
