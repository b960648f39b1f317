# ---------------------------------------------------------------------------
# Makefile  Hantrim build, simulation and tests
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-tools wake test unit signoff netlists plots clean

all: cosim

# ------------------------------------------------------------ tools
check-tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A models under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@for tool in ngspice verilator signoff; do \
		command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not on PATH; Hantrim needs it to simulate and sign off" >&2; exit 1; }; \
	done

# ------------------------------------------------------------ main simulation
wake: check-tools cosim
	signoff sim signoff/hantrim.toml wake --corner tt

# ------------------------------------------------------------ tests
unit:
	$(PYTHON) tests/run.py

signoff: check-tools cosim
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: check-tools cosim lint-rtl unit signoff
	@echo "test: unit tests, RTL lint and signoff run on $(words $(CONFIGS)) configuration(s) finished"

# ------------------------------------------------------------ generated files
netlists:
	$(PYTHON) circuits/gen_res.py

plots:
	$(PYTHON) doc/plots/plot_wake.py build/signoff/hantrim.sim.wake/spec/wake/tt/wake_waveforms.txt doc/plots/wake_tt.png

clean:
	rm -rf build

include rtl/rtl.mk
