# BENTIS make targets

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bentis.toml
CORNER ?= tt
JOBS ?= 2
LAYOUT_CELLS := bentis_bootsw bentis_hold bentis_clkgen bentis_fvf bentis_bias bentis_core bentis_top
MAGIC := magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
SCHEMATICS := $(wildcard spice/*.spice)
EXTRACTED := build/extracted/bentis_top_merged.spice build/extracted/bentis_core_merged.spice

.PHONY: check test signoff interleave bench lock results

# unit tests, then the whole sign-off
check: test $(EXTRACTED) build/seq/bentis_seq.vvp signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, with its wall and CPU time
signoff:
	@set -e; for config in $$(ls signoff/*.toml | grep -v -e '\.limits\.toml$$' -e '/corners\.toml$$'); do \
	    echo "signoff run $$config"; \
	    mkdir -p build/signoff; git describe --always --abbrev=12 --dirty > build/signoff/$$(basename $$config .toml).commit; \
	    TIMEFORMAT="signoff run $$config took %R s wall, %U s user and %S s system CPU"; \
	    time signoff run $$config; \
	done

# the main job: the interleaved record at one corner
interleave: $(EXTRACTED) build/seq/bentis_seq.vvp
	signoff sim $(CONFIG) interleave --corner $(CORNER)

# any bench at one corner, as in make bench BENCH=clkgen CORNER=ss_cold
bench: $(EXTRACTED) build/seq/bentis_seq.vvp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# the error budget's predicted image for every tt sample, the record that the
# budget bench's agreement figure compares against (model/budget_sweep.csv)
.PHONY: budget-sweep
# The nominal run (sample 0) and the 40 mismatch samples are two runs, each emptying its
# own folder, so the nominal one is copied beside the samples before the record is written.
budget-sweep: $(EXTRACTED) build/seq/bentis_seq.vvp
	signoff sim $(CONFIG) budget_sweep --corner tt --samples 0 --out build/budget-sweep-nominal
	signoff sim $(CONFIG) budget_sweep --corner tt --samples 40 -j $(JOBS) --out build/budget-sweep
	cp -r build/budget-sweep-nominal/spec/budget_sweep/tt build/budget-sweep/spec/budget_sweep/tt
	$(PYTHON) benches/budget_sweep.py build/budget-sweep/spec/budget_sweep 40 model/budget_sweep.csv

# write the README's results table from the last signoff run
results:
	$(PYTHON) doc/results.py build/signoff/bentis README.md doc/datasheet.rst

# the datasheet's plots from the last signoff run (needs matplotlib)
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/bentis/spec "signoff run of commit $$(cut -c1-12 build/signoff/bentis.commit)"

# the sequencer compiled for Icarus, which the whole-circuit benches run through d_cosim
build/seq/bentis_seq.vvp: rtl/bentis_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# every layout cell, the core and the top level (Magic in batch, one run a cell)
# Stale cells would be read back in place of new ones, so the folder starts empty.
# Each run reads the cells that the runs before it saved.

.PHONY: layout extract layout-png
layout: build/layout/bentis_top.gds

build/layout/bentis_top.gds: layout/draw.tcl $(addprefix layout/,$(addsuffix .tcl,$(LAYOUT_CELLS)))
	rm -rf build/layout && mkdir -p build/layout
	@set -e; cd build/layout; for cell in $(LAYOUT_CELLS); do \
	    echo "layout: drawing $$cell"; \
	    $(MAGIC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1 || true; \
	    test -s $$cell.gds || { echo "layout: $$cell.gds was not written"; grep -i error $$cell.log | tail -5; exit 1; }; \
	done

# the extracted netlists, their parallel fingers merged for simulation speed
# A flat finger-by-finger netlist ran the budget session six times slower.
extract: $(EXTRACTED)

build/extracted/bentis_%_merged.spice: build/layout/bentis_top.gds $(SCHEMATICS) layout/merge_fingers.py
	signoff extract signoff/bentis_$*.toml -D merged= --out build/signoff/extract-$* --to build/extracted
	$(PYTHON) layout/merge_fingers.py build/extracted/bentis_$*.spice $@

# the picture in doc/ from the built layout
layout-png: build/layout/bentis_top.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/bentis_top.gds doc/layout.png
