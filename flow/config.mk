# ---------------------------------------------------------------- config.mk
# ORFS configuration of the control logic
# ----------------------------------------------------------------

DIG_RAMP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DIG_RAMP_LIBS := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export DESIGN_NAME     = dig_ramp_ctrl
export DESIGN_NICKNAME = dig_ramp
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DIG_RAMP_FLOW)/../rtl/dig_ramp_ctrl.sv
export SDC_FILE      = $(DIG_RAMP_FLOW)/constraint.sdc
# SDC_FILE is unset by the CTS stage; post_cts.tcl reads this one
export DIG_RAMP_SDC  = $(DIG_RAMP_FLOW)/constraint.sdc

# repair timing at both Liberty corners of the 1.08 to 1.32 V rail
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(DIG_RAMP_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(DIG_RAMP_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# a small block: room for the power ring and for hold buffers
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# tracks on the cells' grid, and a lighter global-route derating
export MAKE_TRACKS   = $(DIG_RAMP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DIG_RAMP_FLOW)/fastroute.tcl

# clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree: the SDC is read again after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DIG_RAMP_FLOW)/post_cts.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
