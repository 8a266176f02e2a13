# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of sokbias_seq
# ------------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# design
export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = sokbias_seq
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sokbias_seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Two threads per tool, the same on every host.
export NUM_CORES = 2

# The platform reads ABC's clock period out of the SDC's first -period
# argument, which is a Tcl variable there, so the period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(PROJECT_ROOT)/flow/tracks.tcl

# The Liberty fanout limit of 8 holds on clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# filler, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
