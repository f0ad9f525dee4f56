# ---------------------------------------------------------------------------
# Makefile    netlists, benches and sign-off of the ADC input filter
# ---------------------------------------------------------------------------

CELLS    := ccii servo bias bias_ok lvlshift rbank_in rbank_r2 cbank
BANKS    := rbank_in rbank_r2 cbank
CONFIG   := signoff/aafilter.toml
CONFIGS  := signoff/aafilter.toml signoff/ccii.toml
JOBS     ?= $(shell nproc)

# every bench of the filter's configuration, in its order
BENCHES  := $(shell awk '/^\[\[bench\]\]/ { want = 1; next } want && /^name/ { gsub(/.*= *"|".*/, ""); print; want = 0 }' $(CONFIG))

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

# The project's Python is the system interpreter with its Debian packages
# (python3-numpy, python3-scipy, python3-pytest, python3-matplotlib), seen
# through a virtual environment under build/ so that every python3 that a
# script or a bench's post command starts is the same one.
SYSTEM_PYTHON ?= /usr/bin/python3
VENV          := $(CURDIR)/build/venv
PYTHON        := $(VENV)/bin/python3
export PATH   := $(VENV)/bin:$(PATH)

# xschem wants a writable ~/.xschem; give it one inside build/
TOOLHOME := $(CURDIR)/build/home
XSCHEM   := HOME=$(TOOLHOME) PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x \
            --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCKS   := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all python netlist schematics check-schematics sim blocks records settle-seeds crossings recovery plots datasheet pytest signoff test clean

all: netlist

# ===========================================================================
# Python
# ===========================================================================

python: $(VENV)/ok

$(VENV)/ok:
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv --without-pip --system-site-packages $(VENV)
	$(PYTHON) -c 'import numpy, scipy, pytest' || \
	  { echo "$(SYSTEM_PYTHON) lacks numpy, scipy or pytest: install python3-numpy python3-scipy python3-pytest"; exit 1; }
	touch $@

# ===========================================================================
# Schematics and netlists
# ===========================================================================

# The banks are typed out by tools/banks.py, the other cells are drawn
schematics: python
	$(PYTHON) tools/banks.py $(BANKS)

check-schematics: python
	rm -rf build/sch/banks
	$(PYTHON) tools/banks.py $(BANKS) --out build/sch/banks
	for cell in $(BANKS); do \
	  cmp -s build/sch/banks/$$cell.sch cells/$$cell.sch || { echo "cells/$$cell.sch is stale: run make schematics"; exit 1; }; \
	done

netlist: $(NETLISTS)

# Every netlist must keep its cell's port order and leave no net unnamed
build/netlist/%.spice: cells/%.sch cells/ports tools/netcheck.py | $(VENV)/ok
	mkdir -p $(TOOLHOME)/.xschem build/netlist
	rm -f $@
	$(XSCHEM) -o $(CURDIR)/build/netlist $<
	test -s $@
	$(PYTHON) tools/netcheck.py --ports cells/ports $@ || { rm -f $@; exit 1; }

# ===========================================================================
# Simulation
# ===========================================================================

# Main job: every bench at the typical corner, then one summary of the rows.
# signoff sim's own status is not used, because it is non-zero for pending
# rows too; the summary exits 1 for a miss that is not pending and 2 for a
# row that could not be measured.
sim: netlist layout
	mkdir -p build
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/sim 2>&1 | tee build/sim.log; \
	$(PYTHON) tools/sim_summary.py $(CONFIG) signoff/pending build/sim.log $(BENCHES)

# Block runs of single cells, outside the locked rows
# Blocks run six at a time, each into its own log, printed in order after
blocks: netlist layout python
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
# Range logic
# ===========================================================================

COSIM_CYCLES := 50

.PHONY: logic flow cosim

# self-checking bench and reset test in Icarus
logic:
	benches/logic/run.sh

# stock OpenROAD flow to a routed layout, with its slack and violations
flow:
	flow/run.sh

# d_cosim images of the RTL: range_ctrl.vvp with the default count,
# range_ctrl_N.vvp with SETTLE_CYCLES = N for any N, and range_ctrl_bench.vvp
# for the function bench, whose 1 kHz clock is 1/50000 of the fastest CLK
SETTLE_CYCLES := $(shell sed -n 's/^ *parameter int SETTLE_CYCLES = \([0-9][0-9]*\)$$/\1/p' rtl/range_ctrl.sv)
BENCH_CYCLES  := $(shell expr $(SETTLE_CYCLES) / 50000)

cosim: build/cosim/range_ctrl.vvp build/cosim/range_ctrl_$(COSIM_CYCLES).vvp build/cosim/range_ctrl_bench.vvp

build/cosim/range_ctrl_bench.vvp: rtl/range_ctrl.sv Makefile
	mkdir -p build/cosim
	test "$(BENCH_CYCLES)" -gt 1 && test "$$(expr $(BENCH_CYCLES) \* 50000)" = "$(SETTLE_CYCLES)"
	iverilog -g2012 -P range_ctrl.SETTLE_CYCLES=$(BENCH_CYCLES) -o $@ $<

build/cosim/range_ctrl.vvp: rtl/range_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

build/cosim/range_ctrl_%.vvp: rtl/range_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -P range_ctrl.SETTLE_CYCLES=$* -o $@ $<

# decks that load the RTL through d_cosim
blocks sim signoff: cosim

# ===========================================================================
# Records, too long for CI
# ===========================================================================

SEEDS     := 1 2 3 4 5
CROSSINGS := ss_cold ff_hot_lv ss_cold_pbc ff_hot_pwc
SHORTEST  := ccii_dc servo_window overload

records: settle-seeds crossings recovery

# settle10 and settle1 at tt on fixed mismatch seeds, one run folder each,
# eight at a time, printed in order after
settle-seeds: netlist layout
	mkdir -p build/records; rm -f build/records/failed
	for seed in $(SEEDS); do for bench in settle10 settle1; do echo "$$bench $$seed"; done; done | \
	  xargs -P 8 -L 1 sh -c 'tools/seed_run.sh $$0 $$1 tt > build/records/$$0_seed$$1.out 2>&1 || echo "$$0 seed $$1" >> build/records/failed'; \
	for seed in $(SEEDS); do for bench in settle10 settle1; do cat build/records/$${bench}_seed$$seed.out; done; done; \
	if [ -s build/records/failed ]; then echo "failed settle runs:"; cat build/records/failed; exit 1; fi

# each block's shortest run at the crossings of process, supply and passives
crossings: netlist layout
	status=0; for block in $(SHORTEST); do \
	  CORNERS="$(CROSSINGS)" OUT=$(CURDIR)/build/records/crossings tools/block.sh benches/blocks/$$block.sp || status=1; \
	done; exit $$status

# servo recovery at power-up and after range changes on the offset run's
# worst sample, at the slowest corners, which sizes READY's count
recovery: netlist layout python
	OUT=$(CURDIR)/build/records tools/block.sh benches/records/recovery.sp

# ===========================================================================
# Datasheet
# ===========================================================================

# curves at the five corners, drawn into doc/
plots: netlist layout python
	OUT=$(CURDIR)/build/records tools/block.sh benches/records/response.sp
	$(PYTHON) tools/plots.py build/records/response doc

# characteristics table of README.md and doc/datasheet.md from the last
# whole sign-off run of the filter
RUN ?= the last signoff run of signoff/aafilter.toml
datasheet: python
	$(PYTHON) tools/datasheet.py $(CONFIG) build/signoff/aafilter/spec/values.csv "$(RUN)" README.md doc/datasheet.md

# ===========================================================================
# Model records, too long for CI
# ===========================================================================
# The steps run in order at MODEL_CORNER, each into its own folder under
# build/model/records, and each step reads what the ones before it wrote.

MODEL_CORNER := tt
MODEL_OUT    := build/model/records
MODEL_RUN    := $(PYTHON) -m model.sweeps

.PHONY: model-records model-run model-levels model-thd model-check model-noise model-plots

model-records: netlist layout
	$(MODEL_RUN) model --corner $(MODEL_CORNER) --out $(MODEL_OUT)
	$(MODEL_RUN) levels --corner $(MODEL_CORNER) --out $(MODEL_OUT)
	$(MODEL_RUN) thd --corner $(MODEL_CORNER) --out $(MODEL_OUT)
	$(MODEL_RUN) check --corner $(MODEL_CORNER) --out $(MODEL_OUT)
	$(MODEL_RUN) noise --corner $(MODEL_CORNER) --out $(MODEL_OUT)
	$(PYTHON) -m model.plots --records $(MODEL_OUT)/$(MODEL_CORNER)

# block runs, the filter's ac and .noise, and the followers' DC sweeps
model-run: netlist layout
	$(MODEL_RUN) model --corner $(MODEL_CORNER) --out $(MODEL_OUT)

# the block runs again at levels 0.1 V apart, for the distortion
model-levels:
	$(MODEL_RUN) levels --corner $(MODEL_CORNER) --out $(MODEL_OUT)

# model THD against amplitude and frequency, both ranges
model-thd:
	$(MODEL_RUN) thd --corner $(MODEL_CORNER) --out $(MODEL_OUT)

# transistor THD at five points, two runs at a time, beside the model
model-check:
	$(MODEL_RUN) check --corner $(MODEL_CORNER) --out $(MODEL_OUT)

# transistor .noise spectrum beside the model's
model-noise:
	$(MODEL_RUN) noise --corner $(MODEL_CORNER) --out $(MODEL_OUT)

# doc/model_thd.png and doc/model_noise.png from the records at tt
model-plots:
	$(PYTHON) -m model.plots --records $(MODEL_OUT)/tt

# ===========================================================================
# Tests and sign-off
# ===========================================================================

pytest: python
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
