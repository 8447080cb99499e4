# ==========================================================================
# Makefile
# Build, simulate and test the MIRGA front end
# ==========================================================================

PYTHON   ?= python3
CONFIG   := signoff/mirga.toml
BENCHES  := sparam noise stability trim tran
PACKAGES := numpy scipy scikit-rf gdstk matplotlib pytest

.PHONY: setup sim layout test pytest signoff clean

# --------------------------------------------------------------------------
# Setup
# --------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet $(PACKAGES)
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT has no sky130A"; exit 1; }

# --------------------------------------------------------------------------
# Typical benches and their table
# --------------------------------------------------------------------------
# signoff sim exits 1 for a missed row, which the table shows. A broken
# configuration (exit 2) or a run that gave no value still stops the target.
sim: setup
	@mkdir -p build/sim
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/sim/$$bench.log 2>&1; status=$$?; \
	  if [ $$status -gt 1 ] || grep -q 'not measured' build/sim/$$bench.log; then \
	    cat build/sim/$$bench.log; exit 1; \
	  fi; \
	  grep '^row ' build/sim/$$bench.log; \
	done
	@for bench in $(BENCHES); do \
	  tail -n +3 build/signoff/mirga.sim.$$bench/spec/table.md; \
	done | sed '1i | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|' > build/sim/table.md
	@cat build/sim/table.md

# --------------------------------------------------------------------------
# Drawn blocks, checked alone until the core is assembled
# --------------------------------------------------------------------------
layout: setup
	$(PYTHON) layout/trim_array.py
	$(PYTHON) layout/buffer.py

# --------------------------------------------------------------------------
# What CI runs
# --------------------------------------------------------------------------
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
