PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/reecap.toml

.PHONY: all tran comp wake stress test ci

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

test: cosim
	$(PYTHON) -m pytest -q tests
