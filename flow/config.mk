# ORFS design configuration of moltick_logic on ASAP7 (RVT cells, the platform's default)

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
rtl_dir  := $(abspath $(flow_dir)/../rtl)

export PLATFORM    = asap7
export DESIGN_NAME = moltick_logic
export DESIGN_NICKNAME = moltick_logic

export VERILOG_FILES = $(rtl_dir)/moltick_logic.sv $(rtl_dir)/regs.sv $(rtl_dir)/integral.sv \
                       $(rtl_dir)/sequencer.sv $(rtl_dir)/band_search.sv $(rtl_dir)/lock_detect.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraints.sdc

# the SDC again after the tree, under a name that CTS keeps
export MOLTICK_SDC = $(flow_dir)/constraints.sdc

# two threads, as for every bench
export NUM_CORES = 2

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.5
export IO_CONSTRAINTS = $(flow_dir)/pins.tcl

# timing repair after the tree, from the SDC with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 10
export SKIP_LAST_GASP = 1

# The router stops after six iterations, so that a change which leaves violations shows in the
# route_violations row instead of running on for CI's time. The logic routes clean in four.
export DETAILED_ROUTE_END_ITERATION = 6

# The detailed router takes the pin access points that the global route step stored, instead of
# searching for them again.
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 -no_pin_access
