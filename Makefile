PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2
VENV ?= .venv
SIGNOFF ?= signoff
CONFIG := signoff/reecap.toml
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS := build/layout/comp_core.gds
SIGNOFF_OUT ?= build/signoff

.PHONY: all tran comp wake lp stress bias_vcm offset-corners crossings sine top-leak test ci gds layout datasheet flow model

all: cosim

include rtl/rtl.mk

# the whole converter at CORNER into TRAN_OUT (not the sign-off run that make datasheet reads), then
# the eight codes against ideal from the bench's log in each run folder
TRAN_OUT ?= build/tran

tran: cosim gds model
	@echo "make tran: the whole converter on transistors at $(CORNER), then the model; about 13 minutes a corner on one core, printing nothing until the corner ends"
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER) --out $(TRAN_OUT); status=$$?; \
	    $(PYTHON) -m reecap.tran_report $(TRAN_OUT) || status=1; exit $$status

wake: cosim gds
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)

# the low-power range: released with LP high, two 44-cycle frames
lp: cosim gds
	$(SIGNOFF) sim $(CONFIG) lp --corner $(CORNER)

comp: gds
	$(SIGNOFF) sim $(CONFIG) comp --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) comp_offset --corner $(CORNER)

stress: benches/stress_sequence.sp gds
	$(SIGNOFF) sim $(CONFIG) stress --corner $(CORNER)

# the offset row's 40 fixed-seed samples at the slow-cold and fast-hot corners, outside CI
offset-corners: gds
	$(SIGNOFF) sim $(CONFIG) comp_offset --corner ss_cold,ff_hot --samples 40 -j $(JOBS) --out build/offset_corners

benches/stress_sequence.sp: benches/stress_sequence.py
	$(PYTHON) $<

bias_vcm: gds
	$(SIGNOFF) sim $(CONFIG) bias_vcm --corner $(CORNER)

# each block's shortest bench at the crossings of the supply and temperature ranges, outside CI
CROSSINGS ?= ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs
crossings: benches/stress_sequence.sp gds
	$(SIGNOFF) sim sweeps/crossings.toml comp bias_vcm stress --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the whole converter on a moving input, outside CI: a near-nyquist sine at the four corners of CI
# and the four crossings, and a second sine (5 periods in 24 samples, -6 dbfs) at ss_cold, all
# with tran's tolerances and a largest step of 200 ps; one run a core, SINE_JOBS runs at once (about 45 to 50 CPU-minutes
# each), the second sine beside the first SINE_JOBS - 1 corners
SINE_CORNERS ?= tt,ss_cold,ss_hot,ff_hot,$(CROSSINGS)
SINE_JOBS ?= 8
sine: cosim gds $(VENV)/bin/pytest
	$(SIGNOFF) sim sweeps/crossings.toml sine --corner $(SINE_CORNERS) -j $$(($(SINE_JOBS) - 1)) \
	    --out build/sine > build/sine.log 2>&1 & first=$$!; \
	$(SIGNOFF) sim sweeps/crossings.toml sine_second --corner ss_cold --out build/sine_second \
	    > build/sine_second.log 2>&1 & second=$$!; \
	wait $$first; status=$$?; wait $$second || status=1; \
	cat build/sine.log build/sine_second.log; exit $$status

# current into a top plate against its voltage, a table in the run's log, outside CI
top-leak: gds
	-$(SIGNOFF) sim sweeps/crossings.toml top_leak --corner $(CORNER) --out build/top_leak
	@grep -A60 '^Index' build/top_leak/spec/top_leak/$(CORNER)/run.log

# controller: the stock OpenROAD flow into build/flow, its slack and routing violations
flow:
	$(PYTHON) flow/flow.py

# the real-number model around the controller, built once for the model bench
MODEL_SOURCES := model/adc_analog.sv model/model_tb.sv $(RTL_SOURCES)
MODEL_BINARY := build/model/model

model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES)
	rm -rf build/model
	mkdir -p build/model
	verilator --binary --timing -O3 \
	    --top-module model_tb -Mdir build/model/obj -o ../model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	    || { cat build/model/verilator.log; exit 1; }

# the measurement's own packages, in a venv of the project
$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

test: cosim model $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# doc/datasheet.rst, its plots and the README's results, from the runs in SIGNOFF_OUT; RAN says in
# words what made those runs (.ci/run passes RAN=.ci/run; unset, reecap/datasheet.py's default)
datasheet: $(VENV)/bin/pytest
	$(VENV)/bin/python -m reecap.datasheet --signoff-out $(SIGNOFF_OUT) $(if $(RAN),--ran "$(RAN)")

# comparator core: draw, extract, simulate extracted at tt, own rule checks, picture
gds: $(CORE_GDS)

$(CORE_GDS): layout/comp_core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd out=$@ -r layout/comp_core.py

layout: $(CORE_GDS) $(VENV)/bin/pytest
	$(SIGNOFF) extract signoff/comp_core.toml
	$(SIGNOFF) sim signoff/comp_core.toml comp --corner tt
	$(VENV)/bin/python layout/rules.py $(CORE_GDS)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd gds=$(CORE_GDS) -rd png=doc/comp_core_layout.png -r layout/picture.py
