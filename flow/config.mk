# The access controller of the CAVSEL macro (rtl/cavsel_ctrl.sv, module cavsel_ctrl) through the
# stock OpenROAD-flow-scripts, platform sky130hd:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> NUM_CORES=1
# flow/run.sh does this in a folder outside the repository, then judges the result.
CAVSEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CAVSEL_ROOT := $(abspath $(CAVSEL_FLOW)/..)
CAVSEL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cavsel_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(CAVSEL_ROOT)/rtl/cavsel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAVSEL_FLOW)/constraint.sdc

# 30 flops (RET and ret_ack share one), some 40 gates and 41 port buffers, 1,330 um2 placed: 40%
# utilisation gives a core of about 51 x 49 um (a die of 56 um square), room for 42 pins and for
# the repair's buffers.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# The ports' own buffers: a plain 2x buffer. Left to itself, buffer_ports takes the smallest one,
# sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell that costs a nanosecond of the macro inputs' budget.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# Both sign-off corners in every OpenROAD step, so repair sees the slow setup and the fast hold.
# The platform names only the typical Liberty (synthesis keeps it); the kit holds the others.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CAVSEL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CAVSEL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair to 50 ps beyond zero: room for the routed wiring against the estimates the repair sees.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Port budgets count from the built tree's mean arrival: the flow's own repair after the tree is
# skipped, and flow/post_cts.tcl sources the SDC again with the tree built, then repairs. ORFS has
# unset SDC_FILE by then, so the SDC's path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAVSEL_FLOW)/post_cts.tcl
export CAVSEL_SDC             = $(CAVSEL_FLOW)/constraint.sdc
