PYTHON ?= python3
NGSPICE ?= ngspice
IVERILOG ?= iverilog
VVP ?= vvp

RTL_SOURCES := rtl/sar_ctrl.sv
COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/sar_ctrl_cosim.so
RTL_BENCH_DIR := $(abspath $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/rtl))

.PHONY: cosim rtl-bench

cosim: $(COSIM_LIBRARY)

# vlnggen names its output after a .v source, so an .sv build comes out as .so
$(COSIM_LIBRARY): rtl/sar_ctrl_cosim.sv $(RTL_SOURCES) rtl/rtl.mk
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && $(NGSPICE) vlnggen -- --top-module sar_ctrl_cosim \
	    $(abspath rtl/sar_ctrl_cosim.sv $(RTL_SOURCES)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/work/.so || { cat $(COSIM_DIR)/work/vlnggen.log; \
	    echo "cosim: vlnggen made no library"; exit 1; }
	@printf 'in,3,0\nresult,11,0\ndrive,23,0\n' > $(COSIM_DIR)/work/expected_ports
	@cat $(COSIM_DIR)/work/_obj_dir/inputs.h $(COSIM_DIR)/work/_obj_dir/outputs.h \
	    $(COSIM_DIR)/work/_obj_dir/inouts.h | sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' \
	    | cmp -s - $(COSIM_DIR)/work/expected_ports \
	    || { echo "cosim: port order differs from the d_cosim instance"; exit 1; }
	mv -f $(COSIM_DIR)/work/.so $@

# the controller around the model's analog part at ideal parameters
rtl-bench:
	mkdir -p $(RTL_BENCH_DIR)
	rm -f $(RTL_BENCH_DIR)/sar_ctrl_tb.vvp $(RTL_BENCH_DIR)/rtl_bench.txt $(RTL_BENCH_DIR)/ideal_params.txt
	$(PYTHON) -m reecap.model --ideal $(RTL_BENCH_DIR)/ideal_params.txt
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(RTL_BENCH_DIR)/sar_ctrl_tb.vvp rtl/sar_ctrl_tb.sv model/adc_analog.sv $(RTL_SOURCES)
	$(VVP) -n $(RTL_BENCH_DIR)/sar_ctrl_tb.vvp +out=$(RTL_BENCH_DIR)/rtl_bench.txt \
	    +params=$(RTL_BENCH_DIR)/ideal_params.txt +seed=1 > $(RTL_BENCH_DIR)/vvp.log 2>&1 \
	    || { cat $(RTL_BENCH_DIR)/vvp.log; exit 1; }
	$(PYTHON) -m reecap.rtl_bench $(RTL_BENCH_DIR)/rtl_bench.txt
