PYTHON ?= python3
CORNER ?= tt
VENV ?= .venv
SIGNOFF ?= signoff
CONFIG := signoff/reecap.toml

.PHONY: all tran comp wake stress bias_vcm crossings test ci

all: cosim

include rtl/rtl.mk

tran: cosim
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

wake: cosim
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)

comp:
	$(SIGNOFF) sim $(CONFIG) comp --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) comp_offset --corner $(CORNER)

stress: benches/stress_sequence.sp
	$(SIGNOFF) sim $(CONFIG) stress --corner $(CORNER)

benches/stress_sequence.sp: benches/stress_sequence.py
	$(PYTHON) $<

bias_vcm:
	$(SIGNOFF) sim $(CONFIG) bias_vcm --corner $(CORNER)

# each block's shortest bench at the crossings of the supply and temperature ranges, outside CI
CROSSINGS ?= ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs
JOBS ?= 2
crossings: benches/stress_sequence.sp
	$(SIGNOFF) sim sweeps/crossings.toml comp bias_vcm stress --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the measurement's own packages, in a venv of the project
$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

test: cosim $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests
