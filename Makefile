# ---------------------------------------------------------------------------
# Makefile    netlists, benches and sign-off of the ADC input filter
# ---------------------------------------------------------------------------

CELLS    := ccii servo bias lvlshift rbank_in rbank_r2 cbank
BANKS    := rbank_in rbank_r2 cbank
BENCHES  := ac dc thd settle10 settle1 offset noise idd stability function
CONFIG   := signoff/aafilter.toml
CONFIGS  := signoff/aafilter.toml signoff/ccii.toml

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

.PHONY: all netlist schematics check-schematics sim blocks records settle-seeds crossings pytest signoff test clean

all: netlist

# ===========================================================================
# Schematics and netlists
# ===========================================================================

# The banks are typed out by tools/banks.py, the other cells are drawn
schematics:
	$(PYTHON) tools/banks.py $(BANKS)

check-schematics:
	rm -rf build/sch/banks
	$(PYTHON) tools/banks.py $(BANKS) --out build/sch/banks
	for cell in $(BANKS); do \
	  cmp -s build/sch/banks/$$cell.sch cells/$$cell.sch || { echo "cells/$$cell.sch is stale: run make schematics"; exit 1; }; \
	done

netlist: $(NETLISTS)

# Every netlist must keep its cell's port order and leave no net unnamed
build/netlist/%.spice: cells/%.sch cells/ports tools/netcheck.py
	mkdir -p $(TOOLHOME)/.xschem build/netlist
	rm -f $@
	$(XSCHEM) -o $(CURDIR)/build/netlist $<
	test -s $@
	$(PYTHON) tools/netcheck.py --ports cells/ports $@ || { rm -f $@; exit 1; }

# ===========================================================================
# Simulation
# ===========================================================================

# Main job: every bench at the typical corner
sim: netlist layout
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# Block runs of single cells, outside the locked rows
# Blocks run six at a time, each into its own log, printed in order after
blocks: netlist layout
	mkdir -p build/blocks; rm -f build/blocks/failed
	printf '%s\n' $(BLOCKS) | xargs -P 6 -I{} sh -c \
	  'tools/block.sh benches/blocks/{}.sp > build/blocks/{}.out 2>&1 || echo {} >> build/blocks/failed'; \
	for block in $(BLOCKS); do cat build/blocks/$$block.out; done; \
	if [ -s build/blocks/failed ]; then echo "failed block runs:"; cat build/blocks/failed; rm -f build/blocks/failed; exit 1; fi

# ===========================================================================
# Layout of the ccii
# ===========================================================================

include layout/layout.mk

# ===========================================================================
# Records, too long for CI
# ===========================================================================

SEEDS     := 1 2 3 4 5
CROSSINGS := ss_cold ff_hot_lv ss_cold_pbc ff_hot_pwc
SHORTEST  := ccii_dc servo_window overload

records: settle-seeds crossings

# settle10 and settle1 at tt on fixed mismatch seeds, one run folder each,
# eight at a time, printed in order after
settle-seeds: netlist layout
	mkdir -p build/records; rm -f build/records/failed
	for seed in $(SEEDS); do for bench in settle10 settle1; do echo "$$bench $$seed"; done; done | \
	  xargs -P 8 -L 1 sh -c 'tools/settle_seed.sh $$0 $$1 > build/records/$$0_seed$$1.out 2>&1 || echo "$$0 seed $$1" >> build/records/failed'; \
	for seed in $(SEEDS); do for bench in settle10 settle1; do cat build/records/$${bench}_seed$$seed.out; done; done; \
	if [ -s build/records/failed ]; then echo "failed settle runs:"; cat build/records/failed; exit 1; fi

# each block's shortest run at the crossings of process, supply and passives
crossings: netlist layout
	status=0; for block in $(SHORTEST); do \
	  CORNERS="$(CROSSINGS)" OUT=$(CURDIR)/build/records/crossings tools/block.sh benches/blocks/$$block.sp || status=1; \
	done; exit $$status

# ===========================================================================
# Tests and sign-off
# ===========================================================================

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The block runs go alongside the sign-off into their own log, which is
# printed once both have ended; the sign-off verdicts are repeated last
test: check-schematics netlist layout pytest
	mkdir -p build; rm -f build/blocks.rc build/signoff.rc
	{ $(MAKE) --no-print-directory blocks > build/blocks.log 2>&1; echo $$? > build/blocks.rc; } & \
	{ $(MAKE) --no-print-directory signoff; echo $$? > build/signoff.rc; } 2>&1 | tee build/signoff.log; \
	wait; cat build/blocks.log; \
	echo "== verdicts"; grep '^SIGNOFF' build/signoff.log; \
	test "$$(cat build/blocks.rc)" = 0 && test "$$(cat build/signoff.rc)" = 0

clean:
	rm -rf build
