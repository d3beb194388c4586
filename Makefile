PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2
VENV ?= .venv
SIGNOFF ?= signoff
CONFIG := signoff/reecap.toml

.PHONY: all tran comp wake stress offset-corners test ci

all: cosim

include rtl/rtl.mk

tran: cosim
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

wake: cosim
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)

comp:
	$(SIGNOFF) sim $(CONFIG) comp --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) comp_offset --corner $(CORNER)

stress:
	$(SIGNOFF) sim $(CONFIG) stress --corner $(CORNER)

# the offset row's 40 fixed-seed samples at the slow-cold and fast-hot corners, outside CI
offset-corners:
	$(SIGNOFF) sim $(CONFIG) comp_offset --corner ss_cold,ff_hot --samples 40 -j $(JOBS) --out build/offset_corners

# the measurement's own packages, in a venv of the project
$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

test: cosim $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests
