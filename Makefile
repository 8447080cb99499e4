# ==========================================================================
# Makefile
# Build, simulate and test the MIRGA front end
# ==========================================================================

PYTHON   ?= python3
CONFIG   := signoff/mirga.toml
BENCHES  := sparam noise stability trim tran
PACKAGES := numpy scipy scikit-rf gdstk matplotlib pytest

.PHONY: setup sim layout plots crossing large-signal two-tone test pytest signoff clean

# --------------------------------------------------------------------------
# Setup
# --------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet $(PACKAGES)
	@for tool in ngspice magic signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT has no sky130A"; exit 1; }

# --------------------------------------------------------------------------
# Typical benches and their table
# --------------------------------------------------------------------------
# signoff sim exits 1 for a missed row, which the table shows. A broken
# configuration (exit 2) or a run that gave no value still stops the target.
sim: layout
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
# Crossed corners and large signals, outside CI
# --------------------------------------------------------------------------
# Each point is CORNER:VDD:TEMP. The first two are the CI corners at their
# crossed ends, the last two put the passives against the transistors.
CROSSING  := benches/crossing.toml
CROSSINGS := ss:1.71:-40 ff:1.71:85 ss_low_rc:1.8:27 ff_high_rc:1.8:27
LARGE     := ss:1.71:85 ff_high_rc:1.71:85 tt:1.8:27

crossing: layout
	@mkdir -p build/crossing
	@for bench in sparam noise tran trim; do \
	  for point in $(CROSSINGS); do \
	    set -- $$(echo $$point | tr ':' ' '); \
	    signoff sim $(CROSSING) $$bench --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 \
	      > build/crossing/$$bench.$$1.$$2.$$3.log 2>&1; \
	    if [ $$? -gt 1 ] || grep -q 'not measured' build/crossing/$$bench.$$1.$$2.$$3.log; then \
	      cat build/crossing/$$bench.$$1.$$2.$$3.log; exit 1; \
	    fi; \
	    grep '^row ' build/crossing/$$bench.$$1.$$2.$$3.log; \
	  done; \
	done

large-signal: layout
	@mkdir -p build/crossing
	@for point in $(LARGE); do \
	  set -- $$(echo $$point | tr ':' ' '); \
	  signoff sim $(CROSSING) large_signal --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 \
	    > build/crossing/large_signal.$$1.$$2.$$3.log 2>&1 || { cat build/crossing/large_signal.$$1.$$2.$$3.log; exit 1; }; \
	  grep '^large_signal ' build/crossing/large_signal.$$1.$$2.$$3.log; \
	done

# Low range, code 8: input sweep at tt, then -25 dBm a tone at the row ends
TONES     := -35 -30 -25 -20 -15
ENDS      := ss:1.71:-40 ss:1.71:85 ss:1.89:-40 ss:1.89:85 ff:1.71:-40 ff:1.71:85 ff:1.89:-40 ff:1.89:85

two-tone: layout
	@mkdir -p build/crossing
	@for tone in $(TONES); do \
	  signoff sim $(CROSSING) two_tone --corner tt --at tone_dbm=$$tone --samples 0 \
	    > build/crossing/two_tone.tt.$$tone.log 2>&1 || { cat build/crossing/two_tone.tt.$$tone.log; exit 1; }; \
	  grep '^two_tone ' build/crossing/two_tone.tt.$$tone.log; \
	done
	@for point in $(ENDS); do \
	  set -- $$(echo $$point | tr ':' ' '); \
	  signoff sim $(CROSSING) two_tone --corner $$1 --at vdd=$$2 --at temp=$$3 --at tone_dbm=-25 --samples 0 \
	    > build/crossing/two_tone.$$1.$$2.$$3.log 2>&1 || { cat build/crossing/two_tone.$$1.$$2.$$3.log; exit 1; }; \
	  grep '^two_tone ' build/crossing/two_tone.$$1.$$2.$$3.log; \
	done

# --------------------------------------------------------------------------
# Drawn core
# --------------------------------------------------------------------------
# The core's GDS is built from source (Magic draws the kit's devices), so
# every signoff run starts from this target.
layout: setup
	$(PYTHON) layout/core.py

plots: layout
	$(PYTHON) layout/plot.py

# --------------------------------------------------------------------------
# What CI runs
# --------------------------------------------------------------------------
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
