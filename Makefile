# Kalvo: trimmed 1.200 V Kuijk bandgap reference, SKY130, 3.3 V analog domain.
#
#   make all                 everything from source: schematics, leaf netlists, the controller's RTL,
#                            the drawn leaves' GDS
#   make test                what CI runs: pytest, then `signoff run` on each configuration
#   make bench CORNER=ss TEMP=-20 VDD=2.7   the whole reference at one corner
#   make psna                T(s), h(s) and PSNA against frequency, as a table (CORNER= as above)
#   make trim                the tester's trim: serial key, route VREF, VBE1, VBE2, code, check
#   make logic               the controller's self-checking bench and reset test in Icarus: prints
#                            failures and unknown_outputs (both must be 0)
#   make schematics          type out the generated xschem leaves again from xschem/src/*.py
#   make layout              the drawn leaves (layout/*.tcl, Magic) into build/layout/, and their pictures
#   make pex                 their extraction, capacitance only, into build/pex/
#   make flow                the controller through the kit's stock OpenROAD flow (sky130hd) into
#                            build/flow/: violations and the slow and fast corners' slacks
#   make crossings           each block's shortest bench at the crossings of benches/crossings.toml
#                            (outside CI; figures in build/crossings/summary.txt)
#   make grid                the benches ramp, testmode and loop at the 28 corners of benches/grid.toml
#                            (outside CI; GRID_JOBS at a time, default 3; build/grid/summary.txt)
#   make model               the model bench at CORNER (default tt) through signoff sim, into
#                            build/model/CORNER/: fits, PSNA against the transistors, noise; prints
#                            the figures and leaves the datasheet's tables (model_*.csv)
#   make datasheet           the datasheet's plots (doc/plots/) and results table (doc/datasheet.md,
#                            README.md) from the whole run of signoff/kalvo.toml in
#                            build/signoff/kalvo (made if missing)

SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Drawn leaves: the .sch and .sym are the sources. Generated leaves: the regular arrays only (the
# core's unit strings, the selector's switch and decoder array).
DRAWN := kalvo_amp kalvo_bias kalvo_startup kalvo_buf kalvo_mux kalvo_ls
GENERATED := kalvo_core kalvo_trimsel
LEAVES := $(GENERATED) $(DRAWN)
CONFIGS := $(wildcard signoff/kalvo*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
TEMP ?=
VDD ?=

NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all schematics netlists rtl test pytest signoff bench psna trim logic layout layout-png pex flow model datasheet clean crossings grid grid-summary

all: netlists rtl $(LAYOUTS:%=build/layout/%.gds)

include rtl/rtl.mk

# The drawn leaves' .sch and .sym are written in xschem and are their own sources. The generated
# leaves' .sch and .sym are typed out from xschem/src/BLOCK.py by tools/schgen.py and committed;
# `make schematics` types them out again (tests/test_schematics.py checks that they are current).
schematics:
	$(PYTHON) tools/schgen.py $(GENERATED)

# schgen writes a leaf's .sym together with its .sch.
$(GENERATED:%=xschem/%.sch): xschem/%.sch: xschem/src/%.py tools/schgen.py kalvo/core.toml
	$(PYTHON) tools/schgen.py $*
$(GENERATED:%=xschem/%.sym): xschem/%.sym: xschem/%.sch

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

# The bench `logic` of the sign-off (tb/logic.py): compiles rtl/kalvo_tmctl.sv with the bench and
# the reset test into build/logic and runs both; fails when a figure is not 0.
logic:
	$(PYTHON) tb/logic.py --out build/logic --check

# Layout: each layout/CELL.tcl is one Magic script on the kit's generators; it writes
# build/layout/CELL.gds. The pictures doc/CELL_layout.png are drawn from those GDS files by
# layout/plot.py (KLayout's Python module in $PYTHON_EXE).
.DELETE_ON_ERROR:
layout: $(LAYOUTS:%=build/layout/%.gds) layout-png

build/layout/%.gds: layout/%.tcl kalvo/core.toml
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@ (build/layout/$*.log)"; exit 1; }

layout-png: doc/kalvo_core_layout.png doc/kalvo_amp_layout.png doc/kalvo_bias_layout.png doc/kalvo_buf_layout.png

doc/kalvo_core_layout.png: build/layout/kalvo_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 1400

doc/kalvo_amp_layout.png: build/layout/kalvo_amp.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900

doc/kalvo_bias_layout.png: build/layout/kalvo_bias.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900

doc/kalvo_buf_layout.png: build/layout/kalvo_buf.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900

# Parasitic extraction of the drawn leaves, capacitance only (Magic ext2spice, no resistance),
# flattened so that the kit generators' subcells do not become subcircuits.
pex: $(LAYOUTS:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds
	@mkdir -p build/pex
	cd build/pex && printf '%s\n' 'gds read ../layout/$*.gds' 'load $*' 'flatten $*_flat' \
	  'load $*_flat' 'extract do capacitance' 'extract no resistance' 'extract all' \
	  'ext2spice format ngspice' 'ext2spice subcircuit top on' 'ext2spice cthresh 0' 'ext2spice -o $*.spice $*_flat' 'quit -noprompt' \
	  | $(MAGIC) > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	sed -i 's/$*_flat/$*/' $@
	@grep -q '^.subckt' $@ || { echo "no subcircuit in $@ (build/pex/$*.log)"; exit 1; }

# kalvo_tmctl through OpenROAD-flow-scripts ($$FLOW_HOME) by flow/flow.py, with flow/config.mk and
# flow/constraint.sdc; signoff runs the same script as the bench 'flow' in its own folder.
flow:
	env -u SIGNOFF_DIR $(PYTHON) flow/flow.py

# The model (kalvo/model.py) through its command bench benches/model.py, at one corner.
model: all
	@rm -rf build/model/$(CORNER)
	signoff sim signoff/kalvo.toml model --corner $(CORNER) --out build/model/$(CORNER)
	@log=build/model/$(CORNER)/spec/model/$(CORNER)/command.log; \
	  grep -E '^[a-z0-9_]+ = ' $$log || { echo "make model: no figures in $$log"; exit 1; }; \
	  echo "tables: $$(ls build/model/$(CORNER)/spec/model/$(CORNER)/model_*.csv | tr '\n' ' ')"

# The datasheet's plots (doc/plots/) and its results section, from the whole run of
# signoff/kalvo.toml in build/signoff/kalvo (made first if there is none: about 20 minutes).
datasheet: build/signoff/kalvo/report.json
	$(PYTHON) tools/datasheet.py --run build/signoff/kalvo

build/signoff/kalvo/report.json: | all
	signoff run signoff/kalvo.toml

clean:
	rm -rf build

# The crossings: every pair of a crossing corner and a bench, three at a time, one line each.
CROSSINGS := ss_cold_3v6 ff_hot_rc_high ss_cold_rc_low ff_hot_2v7_rc_high ss_hot_2v7_rc_low
CROSSING_BENCHES := core loop psna trim ramp ramp_late testmode
crossings: all
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do echo "$$b $$c"; done; done | \
	  xargs -P 3 -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; head -1 build/crossings/$$0_$$1.log'
	@cat build/crossings/*.log | grep -v '^Not a sign-off' > build/crossings/summary.txt

# The grid (benches/grid.toml): each process at both supply ends and both temperature ends, the
# passives with and against the process; the benches with the controller and the loop bench at
# each corner, GRID_JOBS at a time. summary.txt holds one line a pair in the order below: every
# figure the bench printed, then each row that missed or could not be judged there (a row's own
# corners do not bound it in a grid run), or FAILED with the run's exit status and the sign-off
# tool's reason (tools/grid_summary.py).
GRID_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/grid.toml)
GRID_BENCHES := ramp testmode loop
GRID_JOBS ?= 3
grid: all
	@rm -rf build/grid; mkdir -p build/grid
	@for c in $(GRID_CORNERS); do for b in $(GRID_BENCHES); do echo "$$b $$c"; done; done | \
	  xargs -P $(GRID_JOBS) -n 2 sh -c 'signoff sim benches/grid.toml $$0 --corner $$1 --samples 0 --out build/grid/$$0_$$1 > build/grid/$$0_$$1.log 2>&1; echo $$? > build/grid/$$0_$$1.rc; echo "$$0 $$1 done (exit $$(cat build/grid/$$0_$$1.rc))"'
	@$(MAKE) --no-print-directory grid-summary

# The summary of the runs in build/grid, alone (tools/grid_summary.py: every figure each run printed).
grid-summary:
	$(PYTHON) tools/grid_summary.py benches/grid.toml build/grid $(GRID_BENCHES) > build/grid/summary.txt
	@cat build/grid/summary.txt
