flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/sar_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc
# the clock tree step runs with SDC_FILE unset
export REECAP_SDC = $(flow_dir)/constraint.sdc

# slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# small die
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# tracks on the cells' grid, routing a third quicker
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree: repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.25
export TNS_END_PERCENT = 100

# no decap fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner on the extracted layout
export POST_FINAL_REPORT_TCL = $(flow_dir)/final_report.tcl
