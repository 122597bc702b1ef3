# ---------------------------------------------------------------------------
# Makefile   Build, test and sign-off of the quacol column
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
export PDK_ROOT

SCHEMATICS := $(wildcard xschem/quacol_*.sch)
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)

.PHONY: all setup netlists sar layout extracted plots stimuli test unit signoff column review clean

all: netlists sar stimuli layout extracted

# ---------------------------------------------------------------------------
# Python for the tests, bench scripts and plots
# ---------------------------------------------------------------------------

setup: build/venv/bin/python

build/venv/bin/python:
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install -q pytest numpy matplotlib

# ---------------------------------------------------------------------------
# Netlists from the leaf schematics
# ---------------------------------------------------------------------------

# xschem batch runs that start together can fail without their own
# $HOME/.xschem and an in-memory undo buffer.
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o ../build/netlist --netlist_filename $*.spice $*.sch
	@test -s $@

# ---------------------------------------------------------------------------
# SAR control for d_cosim
# ---------------------------------------------------------------------------
# ngspice's ivlng loads this image through libvvp (spice/quacol_sar.spice).

sar: build/sar/quacol_sar.vvp

build/sar/quacol_sar.vvp: rtl/quacol_sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -s quacol_sar -o $@ $<

# ---------------------------------------------------------------------------
# Drawn blocks
# ---------------------------------------------------------------------------
# layout/CELL.tcl writes build/gds/CELL.gds. Its LVS compares against the
# netlists above, which the netlist rule remakes whenever a leaf changes.

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := quacol_core quacol_comp quacol_cdac quacol_feedback

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

# ---------------------------------------------------------------------------
# Extractions of the drawn blocks, parallel fingers merged
# ---------------------------------------------------------------------------
# Each drawn block CELL with fingers has its own configuration
# signoff/CELL.toml, whose entry CELL_merged names the merged netlist.
# signoff refuses a configuration whose extracted netlist is missing, so
# Magic's netlist is taken with that entry cleared. The CDAC and the feedback
# network draw every device as one finger and are simulated from signoff's
# own extraction.

MERGED := build/extracted/quacol_core.merged.spice build/extracted/quacol_comp.merged.spice

extracted: $(MERGED)

build/extracted/%.merged.spice: build/gds/%.gds signoff/%.toml layout/merge_fingers.py \
                                $(NETLISTS) $(wildcard spice/*.spice)
	@mkdir -p build/extracted
	signoff extract -D $*_merged= signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Layout picture of the datasheet, outside CI
plots: $(DRAWN:%=doc/%_layout.png) datasheet-plots

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# ---------------------------------------------------------------------------
# Datasheet tables and plots, outside CI
# ---------------------------------------------------------------------------
# RUN_BUILD is the build folder of a sign-off run (its signoff/ folder holds
# every configuration) and RUN_COMMIT the commit it was made at.

RUN_BUILD   ?= build
RUN_COMMIT  ?= $(shell git rev-parse --short HEAD)
PLOT_PYTHON ?= build/venv/bin/python

DATASHEET_PLOTS := codes settling loop

.PHONY: datasheet datasheet-plots

datasheet: netlists
	$(PYTHON) -m datasheet.characteristics $(RUN_BUILD) $(RUN_COMMIT)
	$(PYTHON) sizing/ifsize.py op build/inversion $(RUN_COMMIT)

datasheet-plots:
	@for plot in $(DATASHEET_PLOTS); do \
	    $(PLOT_PYTHON) -m datasheet.plots $$plot $(RUN_BUILD) $(RUN_COMMIT) \
	        doc/quacol_$$plot.png || exit 1; \
	done

# ---------------------------------------------------------------------------
# SAR control through the stock OpenROAD flow
# ---------------------------------------------------------------------------

.PHONY: flow

flow:
	NUM_CORES=2 sh flow/run.sh

# ---------------------------------------------------------------------------
# Bench stimuli
# ---------------------------------------------------------------------------

stimuli: build/bench/column.vec

build/bench/column.vec: benches/column_plan.py
	@mkdir -p build/bench
	$(PYTHON) -m benches.column_plan $@

# ---------------------------------------------------------------------------
# Inversion-factor fit
# ---------------------------------------------------------------------------

.PHONY: sizing

sizing:
	$(PYTHON) sizing/ifsize.py fit --jobs 4

# ---------------------------------------------------------------------------
# Main job: the column at the typical corner
# ---------------------------------------------------------------------------

column: all
	signoff sim signoff/quacol.toml column --corner tt

# ---------------------------------------------------------------------------
# Design review runs, outside CI
# ---------------------------------------------------------------------------
# Each run prints its figures into build/review/BENCH.CORNER.VDD.txt. The
# testbenches that probe devices inside the drawn core run its schematic.

REVIEW_RUNS := ota_op:ss:1.71 ota_op:ss:1.62 ota_op:sf:1.71 ota_op:sf:1.62 \
               ota_levels:fs:1.62 ota_levels:ff:1.62 \
               ota_ac:ss:1.71 ota_ac:ff:1.89 \
               core_ron:ss:1.71 core_ron:ss:1.62 core_ron:sf:1.71 core_ron:sf:1.62 \
               cdac_ron:ss:1.71 cdac_ron:ss:1.62 cdac_ron:sf:1.71 cdac_ron:sf:1.62 \
               cell_ron:ss:1.71 cell_ron:ss:1.62 cell_ron:sf:1.71 cell_ron:sf:1.62 \
               settling:ss:1.71 converter:tt:1.80 array:tt:1.80

REVIEW_SCHEMATIC := ota_op

review: all
	@mkdir -p build/review
	@for run in $(REVIEW_RUNS); do \
	    set -- $$(echo $$run | tr : ' '); \
	    echo "== $$1 at $$2, $$3 V"; \
	    case " $(REVIEW_SCHEMATIC) " in *" $$1 "*) view=--schematic;; *) view=;; esac; \
	    signoff sim signoff/quacol.toml $$1 --corner $$2 --at vdd=$$3 $$view \
	        > build/review/$$1.$$2.$$3.txt 2>&1 || exit 1; \
	    grep -v '^Not a sign-off' build/review/$$1.$$2.$$3.txt; \
	done

# Supply ripple edge in 1 ns steps from 10 ns before to 1 ns after the falling
# edges of SMPT and RST, both polarities, k = 0 and 16 (benches/ripple_sweep.sp).
# The worst phases go into benches/ripple.sp.

RIPPLE_LEADS  := 10,9,8,7,6,5,4,3,2,1,0,-1
RIPPLE_CORNER ?= tt

.PHONY: ripple-sweep

ripple-sweep: all
	@mkdir -p build/review
	signoff sim signoff/quacol.toml ripple_sweep --corner $(RIPPLE_CORNER) \
	    --at lead=$(RIPPLE_LEADS) > build/review/ripple_sweep.$(RIPPLE_CORNER).txt 2>&1; \
	    status=$$?; cat build/review/ripple_sweep.$(RIPPLE_CORNER).txt; exit $$status

# Crossings of the specification's ranges that the five corners leave out,
# each block's shortest testbench once at each (review/crossings.toml).
# Three testbenches run at a time, each through its corners in turn.

CROSSINGS        := ff_hot_low ss_hot_low ff_cold_high sf_hot fs_cold \
                    ss_passives_low ff_passives_high
CROSSING_BENCHES := ota_ac ota_levels settling converter array startup

.PHONY: crossings

crossings: all
	@mkdir -p build/review/crossings
	@printf '%s\n' $(CROSSING_BENCHES) | xargs -P 3 -I BENCH sh -c '\
	    status=0; \
	    for corner in $(CROSSINGS); do \
	        signoff sim review/crossings.toml BENCH --corner $$corner \
	            > build/review/crossings/BENCH.$$corner.txt 2>&1 || status=1; \
	    done; exit $$status'; \
	    status=$$?; \
	    grep -H -v '^Not a sign-off' build/review/crossings/*.txt; exit $$status

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

unit: netlists
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, run side by side, each into its own log
# that is printed once all have ended
SIGNOFF_CONFIGS := quacol_core quacol_comp quacol_cdac quacol_feedback quacol

signoff: all
	@mkdir -p build/log
	@pids=; \
	for config in $(SIGNOFF_CONFIGS); do \
	    signoff run signoff/$$config.toml > build/log/signoff.$$config.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	    echo "=== signoff run signoff/$$config.toml"; \
	    cat build/log/signoff.$$config.log; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
