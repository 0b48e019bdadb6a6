# Kalvo: trimmed 1.200 V Kuijk bandgap reference, SKY130, 3.3 V analog domain.
#
#   make all                 everything from source: schematics, leaf netlists, the controller's RTL,
#                            the drawn leaves' GDS
#   make test                what CI runs: pytest, then `signoff run` on each configuration
#   make bench CORNER=ss TEMP=-20 VDD=2.7   the whole reference at one corner
#   make psna                T(s), h(s) and PSNA against frequency, as a table (CORNER= as above)
#   make trim                the tester's trim: serial key, route VREF, VBE1, VBE2, code, check
#   make schematics          draw the xschem leaves again from xschem/src/*.py
#   make layout              the drawn leaves (layout/*.tcl, Magic) into build/layout/, and their picture
#   make pex                 their extraction, capacitance only, into build/pex/
#   make model | datasheet   not built yet: they say so and fail

SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kalvo_core kalvo_trimsel kalvo_amp kalvo_bias kalvo_startup kalvo_mux kalvo_ls
CONFIGS := $(wildcard signoff/kalvo*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
TEMP ?=
VDD ?=

NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all schematics netlists rtl test pytest signoff bench psna trim layout layout-png pex model datasheet clean

all: netlists rtl $(LAYOUTS:%=build/layout/%.gds)

include rtl/rtl.mk

# The .sch and .sym files are generated from xschem/src/BLOCK.py by tools/schgen.py and committed;
# `make schematics` draws them again (tests/test_schematics.py checks that they are current).
schematics:
	$(PYTHON) tools/schgen.py $(LEAVES)

xschem/%.sch xschem/%.sym: xschem/src/%.py tools/schgen.py kalvo/core.toml
	$(PYTHON) tools/schgen.py $*

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, or some batch runs exit 1 with no netlist (an empty HOME in CI).
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/kalvo_tmctl.vvp

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. The last line of each run is its verdict: only SIGNOFF PASS is
# signed off; SIGNOFF OPEN means all that failed is on signoff/pending.
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

bench: all
	$(PYTHON) tools/bench.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

psna: all
	$(PYTHON) tools/psna_table.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

trim: all
	$(PYTHON) tools/bench.py --benches tester --corner $(CORNER)

# Layout: each layout/CELL.tcl is one Magic script on the kit's generators; it writes
# build/layout/CELL.gds. The core's picture doc/kalvo_core_layout.png is drawn from that GDS by
# layout/plot.py (KLayout's Python module in $PYTHON_EXE).
layout: $(LAYOUTS:%=build/layout/%.gds) doc/kalvo_core_layout.png

build/layout/%.gds: layout/%.tcl kalvo/core.toml
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@grep '^$*:' build/layout/$*.log
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

layout-png: doc/kalvo_core_layout.png

doc/kalvo_core_layout.png: build/layout/kalvo_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 1400

# Parasitic extraction of the drawn leaves, capacitance only (Magic ext2spice, no resistance).
pex: $(LAYOUTS:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds
	@mkdir -p build/pex
	cd build/pex && printf '%s\n' 'gds read ../layout/$*.gds' 'load $*' 'select top cell' \
	  'extract no resistance' 'extract all' 'ext2spice hierarchy off' 'ext2spice subcircuit top on' 'ext2spice cthresh 0' 'ext2spice -o $*.spice' 'quit -noprompt' \
	  | $(MAGIC) > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

model:
	@echo "make model: not built yet: pending row kalvo:spec:model_match (and 'model') in signoff/pending"; exit 1

datasheet:
	@echo "make datasheet: not built yet: pending row 'datasheet' in signoff/pending"; exit 1

clean:
	rm -rf build
