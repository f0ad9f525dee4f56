# ---------------------------------------------------------------------------
# Makefile    netlists, benches and sign-off of the ADC input filter
# ---------------------------------------------------------------------------

CELLS    := ccii servo bias lvlshift rbank_in rbank_r2 cbank
BENCHES  := ac dc thd settle10 settle1 offset noise idd stability function
CONFIG   := signoff/aafilter.toml

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

# xschem wants a writable ~/.xschem; give it one inside build/
TOOLHOME := $(CURDIR)/build/home
XSCHEM   := HOME=$(TOOLHOME) PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x \
            --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCKS   := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all netlist schematics check-schematics sim blocks pytest signoff test clean

all: netlist

# ===========================================================================
# Schematics and netlists
# ===========================================================================

# The schematics are typed out from the cell sources and committed
schematics:
	for cell in $(CELLS); do $(PYTHON) tools/spice2sch.py cells/$$cell.spice cells/$$cell.sch || exit 1; done

check-schematics:
	mkdir -p build/sch
	for cell in $(CELLS); do \
	  $(PYTHON) tools/spice2sch.py cells/$$cell.spice build/sch/$$cell.sch || exit 1; \
	  cmp -s build/sch/$$cell.sch cells/$$cell.sch || { echo "cells/$$cell.sch is stale: run make schematics"; exit 1; }; \
	done

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.spice tools/netcheck.py
	mkdir -p $(TOOLHOME)/.xschem build/netlist
	rm -f $@
	$(XSCHEM) -o $(CURDIR)/build/netlist $<
	test -s $@
	$(PYTHON) tools/netcheck.py cells/$*.spice $@

# ===========================================================================
# Simulation
# ===========================================================================

# Main job: every bench at the typical corner
sim: netlist
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# Block runs of single cells, outside the locked rows
blocks: netlist
	for block in $(BLOCKS); do \
	  mkdir -p build/blocks/$$block; \
	  cp $(KIT)/libs.tech/ngspice/.spiceinit build/blocks/$$block/; \
	  ( cd build/blocks/$$block && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) \
	    ngspice -b ../../../benches/blocks/$$block.sp > run.log 2>&1 ) || { cat build/blocks/$$block/run.log; exit 1; }; \
	  if grep -qiE '^(error|.*fatal)' build/blocks/$$block/run.log; then cat build/blocks/$$block/run.log; exit 1; fi; \
	  grep -qE '^[a-z0-9_]+ *= *[-+0-9.eE]+' build/blocks/$$block/run.log || { echo "$$block printed no figure"; exit 1; }; \
	  echo "== $$block"; grep -E '^[a-z0-9_]+ *= *' build/blocks/$$block/run.log; \
	done

# ===========================================================================
# Tests and sign-off
# ===========================================================================

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

test: check-schematics netlist pytest blocks signoff

clean:
	rm -rf build
