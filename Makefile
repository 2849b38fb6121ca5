# ------------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of the liftresidue stage
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/liftresidue.toml
CORNER  ?= tt
RUNS    := build/signoff/liftresidue.sim.ramp/spec/ramp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup ramp bench netlists layout layout-png test signoff pending clean

all: test

# Python packages of the scripts and tests
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib

# main job: the ramp at one corner and its residue plot
ramp: layout
	signoff sim $(CONFIG) ramp --corner $(CORNER)
	$(PYTHON) scripts/plot_residue.py $(RUNS)/$(CORNER)/samples.csv build/residue_$(CORNER).png
	@echo "plot: build/residue_$(CORNER).png"

# model transfer and DNL at typical and the worst corner, from the model bench's runs
TRANSFER_CORNERS ?= tt ff_hot
MODEL_RUNS       := build/model
.PHONY: transfer
transfer:
	@for corner in $(TRANSFER_CORNERS); do \
	  test -f $(MODEL_RUNS)/$$corner/spec/model/$$corner/parameters.json || { \
	    $(MAKE) layout && \
	    signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner -j 2; } || exit 1; \
	done
	$(PYTHON) model/transfer.py --points 16384 --plot doc/transfer.png \
	  $(foreach corner,$(TRANSFER_CORNERS),$(MODEL_RUNS)/$(corner)/spec/model/$(corner)/parameters.json)

# one bench at one corner, for example make bench BENCH=loop
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# generated netlists, written into build/ and compared with the committed ones
netlists:
	mkdir -p build/generated
	cp benches/ramp.sp build/generated/ramp.sp
	$(PYTHON) scripts/gen_mdac.py build/generated/mdac.sp
	$(PYTHON) scripts/gen_ramp.py build/generated/ramp.sp
	cmp spice/mdac.sp build/generated/mdac.sp
	cmp benches/ramp.sp build/generated/ramp.sp

# drawn OTA core, multiplying DAC, comparator and ladder, built into build/ and never committed
layout:
	mkdir -p build/layout
	$(PYTHON) layout/ota_core.py build/layout/ota_core.gds
	$(PYTHON) layout/mdac.py build/layout/mdac.gds
	$(PYTHON) layout/comparator.py build/layout/comparator.gds
	$(PYTHON) layout/ladder.py build/layout/ladder.gds

layout-png: layout
	$(PYTHON) scripts/plot_layout.py build/layout/ota_core.gds doc/ota_core_layout.png
	$(PYTHON) scripts/plot_layout.py build/layout/mdac.gds doc/mdac_layout.png 600
	$(PYTHON) scripts/plot_layout.py build/layout/comparator.gds doc/comparator_layout.png 600
	$(PYTHON) scripts/plot_layout.py build/layout/ladder.gds doc/ladder_layout.png 600

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# every bench at the corner crossings, outside CI
CROSSINGS        := ss_cold_rclow ff_hot_lowv_rclow ff_hot_lowv_rchigh ss_hot_rclow ff_cold_rchigh
CROSSING_BENCHES := ota loop comp phases decode startup ramp

.PHONY: crossings
crossings: layout
	signoff validate crossings/crossings.toml
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    mkdir -p build/crossings/$$bench; \
	    log=build/crossings/$$bench/$$corner.log; \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench/$$corner -j 2 > $$log 2>&1 || status=1; \
	    cat $$log; \
	  done; \
	done; \
	$(PYTHON) crossings/table.py build/crossings || status=1; \
	exit $$status

# ramp over mismatch samples at the hot corners, outside CI
# The 20 MS/s rows are left out with tclk, since they would double the runs.
MISMATCH_CORNERS ?= ss_hot,ff_hot
MISMATCH_SAMPLES ?= 10
MISMATCH_JOBS    ?= 2

.PHONY: mismatch
mismatch: layout
	mkdir -p build/mismatch
	@status=0; \
	signoff sim $(CONFIG) ramp --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	  --at tclk=1e-7 --out build/mismatch/runs -j $(MISMATCH_JOBS) > build/mismatch/sim.log 2>&1 || status=1; \
	cat build/mismatch/sim.log; \
	$(PYTHON) scripts/mismatch_spread.py build/mismatch/runs \
	  --corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) || status=1; \
	exit $$status

# loop gain plot of the datasheet, from the loop bench at tt
.PHONY: plots
plots: layout
	signoff sim $(CONFIG) loop --corner tt --out build/plots -j 2
	$(PYTHON) scripts/plot_loop.py build/plots/spec/loop/tt doc/loop_gain.png

# comparator thresholds of the datasheet, from the 30 fixed-seed samples at tt
.PHONY: thresholds
thresholds: layout
	signoff sim $(CONFIG) comp --corner tt --samples 30 --out build/thresholds -j 2
	$(PYTHON) scripts/plot_thresholds.py build/thresholds/spec/comp 30 doc/comparator_thresholds.png

# ------------------------------------------------------------------------------
# Code logic
# ------------------------------------------------------------------------------

.PHONY: rtl logic flow

# stage_code for d_cosim in the decode testbench, which must exist before it runs
rtl: build/rtl/stage_code.vvp

build/rtl/stage_code.vvp: rtl/stage_code.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

bench signoff crossings: rtl

logic:
	signoff sim $(CONFIG) logic --out build/logic -j 2

flow:
	signoff sim $(CONFIG) flow --out build/flow -j 2

pending:
	@cat signoff/pending

clean:
	rm -rf build
