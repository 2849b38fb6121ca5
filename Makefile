# ------------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of the liftresidue stage
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/liftresidue.toml
CORNER  ?= tt
RUNS    := build/signoff/liftresidue.sim.ramp/spec/ramp

.PHONY: all setup ramp bench netlists test signoff pending clean

all: test

# Python packages of the scripts and tests
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib

# main job: the ramp at one corner and its residue plot
ramp:
	signoff sim $(CONFIG) ramp --corner $(CORNER)
	$(PYTHON) scripts/plot_residue.py $(RUNS)/$(CORNER)/samples.csv build/residue_$(CORNER).png
	@echo "plot: build/residue_$(CORNER).png"

# one bench at one corner, for example make bench BENCH=loop
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# generated netlists, written into build/ and compared with the committed ones
netlists:
	mkdir -p build/generated
	cp benches/ramp.sp build/generated/ramp.sp
	$(PYTHON) scripts/gen_cap_array.py build/generated/cap_array.sp
	$(PYTHON) scripts/gen_ramp.py build/generated/ramp.sp
	cmp spice/cap_array.sp build/generated/cap_array.sp
	cmp benches/ramp.sp build/generated/ramp.sp

test: netlists
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
