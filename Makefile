# ==========================================================================
# Makefile
# Build, simulate and test the MIRGA front end
# ==========================================================================

PYTHON   ?= python3
CONFIG   := signoff/mirga.toml
BENCHES  := sparam noise stability control_drive trim model tran
PACKAGES := numpy scipy scikit-rf gdstk matplotlib pytest

.PHONY: setup sim layout plots crossing large-signal two-tone package well-junction nominal-gains test pytest signoff clean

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

# Low range, code 8: the whole input sweep at tt and at every row end. Each
# point is one signoff sim over TONES, and three points run at once.
TONES     := -35 -30 -25 -20 -17 -15 -13 -11 -9 -7
ENDS      := ss:1.71:-40 ss:1.71:85 ss:1.89:-40 ss:1.89:85 ff:1.71:-40 ff:1.71:85 ff:1.89:-40 ff:1.89:85

two-tone: layout
	@mkdir -p build/crossing
	@printf '%s\n' tt:1.8:27 $(ENDS) | xargs -P 3 -n 1 sh -c '\
	  set -- $$(echo $$1 | tr ":" " "); run=build/crossing/two_tone.$$1.$$2.$$3; \
	  signoff sim $(CROSSING) two_tone -j 1 --corner $$1 --at vdd=$$2 --at temp=$$3 \
	    --at tone_dbm=$$(echo $(TONES) | tr " " ",") --samples 0 --out $$run > $$run.log 2>&1 \
	    || { cat $$run.log; exit 1; }' point
	@for point in tt:1.8:27 $(ENDS); do \
	  grep '^two_tone ' build/crossing/two_tone.$$(echo $$point | tr ':' '.').log; \
	done
	$(PYTHON) -m mirga.twotone table build/crossing/two_tone.*.*.*/ --out build/crossing/two_tone.csv

# --------------------------------------------------------------------------
# Package and well junction, outside CI
# --------------------------------------------------------------------------
# Each point is CORNER:VDD:TEMP:HIGH:LOW. HIGH and LOW are the codes that
# the trim picked at the corner with 27 C and 1.8 V (signoff sim
# signoff/mirga.toml trim --corner ss|ff --at vdd=1.8 --at temp=27
# --samples 0). Every run is made bare and with its parts, two at a time.
PACKAGE_POINTS := ss:1.71:-40:10:12 ff:1.71:85:1:1
PACKAGE_PARTS  := --at pad_capacitance=0.3e-12 --at src_bond_inductance=0.5e-9
WELL_BARE      := --at well_capacitance=0
WELL_PARTS     := --at well_capacitance=0.1e-12

package: layout
	@mkdir -p build/package
	@for point in $(PACKAGE_POINTS); do \
	  set -- $$(echo $$point | tr ':' ' '); \
	  for code in 8 $$4 $$5; do echo sparam:$$1:$$2:$$3:$$code; done; \
	  for code in 8 $$4; do echo noise:$$1:$$2:$$3:$$code; done; \
	done | sort -u | xargs -P 2 -n 1 sh -c '\
	  set -- $$(echo $$1 | tr ":" " "); \
	  for build in bare package; do \
	    parts=; [ $$build = package ] && parts="$(PACKAGE_PARTS)"; \
	    run=build/package/$$build.$$1.$$2.$$3.$$4.code$$5; \
	    signoff sim $(CROSSING) $$1 -j 1 --corner $$2 --at vdd=$$3 --at temp=$$4 --at code=$$5 $$parts \
	      --samples 0 --out $$run > $$run.log 2>&1; \
	    if [ $$? -gt 1 ] || grep -q "not measured" $$run.log; then cat $$run.log; exit 255; fi; \
	  done' point
	@for log in build/package/*.log; do grep -H -E '^(sparam|noise) ' $$log; done

well-junction: layout
	@mkdir -p build/well_junction
	@for point in $(PACKAGE_POINTS); do \
	  set -- $$(echo $$point | tr ':' ' '); \
	  for code in 8 $$4; do echo $$1:$$2:$$3:$$code; done; \
	done | sort -u | xargs -P 2 -n 1 sh -c '\
	  set -- $$(echo $$1 | tr ":" " "); \
	  for build in bare well; do \
	    parts="$(WELL_BARE)"; [ $$build = well ] && parts="$(WELL_PARTS)"; \
	    run=build/well_junction/$$build.$$1.$$2.$$3.code$$4; \
	    signoff sim $(CROSSING) well_junction -j 1 --corner $$1 --at vdd=$$2 --at temp=$$3 --at code=$$4 $$parts \
	      --samples 0 --out $$run > $$run.log 2>&1; \
	    if [ $$? -gt 1 ] || grep -q "not measured" $$run.log; then cat $$run.log; exit 255; fi; \
	  done' point
	@for log in build/well_junction/*.log; do grep -H '^well_junction ' $$log; done

# --------------------------------------------------------------------------
# Nominal gain per code for the production trim
# --------------------------------------------------------------------------
# The model at tt, 1.8 V and 27 C on the extracted core. The trim reads only
# each code's gain relative to code 8.
NOMINAL := build/nominal/spec/model/tt_temp_27.0_vdd_1.8

nominal-gains: layout
	@mkdir -p build
	@signoff sim $(CONFIG) model --corner tt --at vdd=1.8 --at temp=27 --samples 0 --out build/nominal \
	  > build/nominal.log 2>&1; if [ $$? -gt 1 ]; then cat build/nominal.log; exit 1; fi
	@test -s $(NOMINAL)/model_gains.csv || { cat build/nominal.log; exit 1; }
	@{ echo "# Generated by make nominal-gains from the model at tt, 1.8 V and 27 C on the extracted core"; \
	  cat $(NOMINAL)/model_gains.csv; } > mirga/nominal_gains.csv
	@cat mirga/nominal_gains.csv

# --------------------------------------------------------------------------
# Drawn core
# --------------------------------------------------------------------------
# The core's GDS is built from source (Magic draws the kit's devices), so
# every signoff run starts from this target.
layout: setup
	$(PYTHON) layout/core.py

# Datasheet curves at each corner's own supply and temperature. signoff sim
# exits 1 for a missed row, which the curves still show.
plots: layout
	$(PYTHON) layout/plot.py
	@mkdir -p build/plots
	@for bench in sparam noise model; do \
	  for point in ss:1.71:-40 tt:1.8:27 ff:1.89:85; do echo $$bench:$$point; done; \
	done | xargs -P 3 -n 1 sh -c '\
	  set -- $$(echo $$1 | tr ":" " "); run=build/plots/$$1.$$2; \
	  signoff sim $(CONFIG) $$1 -j 1 --corner $$2 --at vdd=$$3 --at temp=$$4 --samples 0 --out $$run > $$run.log 2>&1; \
	  if [ $$? -gt 1 ] || grep -q "not measured" $$run.log; then cat $$run.log; exit 1; fi' point
	$(PYTHON) -m mirga.plots --runs build/plots --two-tone build/crossing/two_tone.csv --out doc/plots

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
