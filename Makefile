# BENTIS make targets

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bentis.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: check test signoff interleave bench lock results

# unit tests, then the whole sign-off
check: test extract build/seq/bentis_seq.vvp signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, with its wall and CPU time
signoff:
	@set -e; for config in $$(ls signoff/*.toml | grep -v -e '\.limits\.toml$$' -e '/corners\.toml$$'); do \
	    echo "signoff run $$config"; \
	    TIMEFORMAT="signoff run $$config took %R s wall, %U s user and %S s system CPU"; \
	    time signoff run $$config; \
	done

# the main job: the interleaved record at one corner
interleave:
	signoff sim $(CONFIG) interleave --corner $(CORNER)

# any bench at one corner, as in make bench BENCH=clkgen CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# the error budget's predicted image for every tt sample, the record that the
# budget bench's agreement figure compares against (model/budget_sweep.csv)
.PHONY: budget-sweep
# The sim exits non-zero because the agreement row has nothing to read during the
# sweep, so its status is left to the record's writer, which fails on any missing sample.
# With --corner tt the mismatch SNR rows run their 40 samples at tt too, so each sample
# is simulated twice (81 sessions); the writer reads the plain set.
budget-sweep:
	-BENTIS_BUDGET_SWEEP=1 signoff sim $(CONFIG) budget --corner tt --samples 40 -j $(JOBS) --out build/budget-sweep
	$(PYTHON) benches/budget_sweep.py build/budget-sweep/spec/budget 40 model/budget_sweep.csv

# write the README's results table from the last signoff run
results:
	$(PYTHON) doc/results.py build/signoff/bentis README.md doc/datasheet.rst

# the datasheet's plots from the last signoff run (needs matplotlib)
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/bentis/spec "signoff run of commit $$(git rev-parse --short HEAD)"

# the sequencer compiled for Icarus, which the whole-circuit benches run through d_cosim
build/seq/bentis_seq.vvp: rtl/bentis_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# the core's layout from the kit's device generators (Magic in batch)
# Stale cells would be read back in place of new ones, so the folder starts empty.
.PHONY: layout layout-png
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/bentis_core.tcl </dev/null >magic.log 2>&1; grep '^layout:' magic.log; \
	    test -s bentis_core.gds || { grep -i error magic.log | tail -5; exit 1; }

# the core's extracted netlist, its parallel fingers merged for simulation speed
# A flat finger-by-finger netlist ran the budget session six times slower.
.PHONY: extract
extract: layout
	signoff extract signoff/bentis_core.toml -D merged= --out build/signoff/extract --to build/extracted
	$(PYTHON) layout/merge_fingers.py build/extracted/bentis_core.spice build/extracted/bentis_core_merged.spice

# the picture in doc/ from the built layout
layout-png:
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/bentis_core.gds doc/layout.png
