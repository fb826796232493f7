HAUST_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = haust_ctrl
export DESIGN_NICKNAME = haust_ctrl
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(HAUST_ROOT)/rtl/haust_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HAUST_ROOT)/flow/orfs/constraint.sdc

# ABC's area script drives WLEN from an OR-AND gate with two pfets in series, where its speed
# script uses one with four.
export ABC_AREA = 1

# CORNERS
# The slow corner is the specification's (ss, 1.62 V, -40 C) at the nearest lower Liberty supply.
# The ff Liberty at 100 C is faster than at -40 C at 1.95 V, so it bounds hold over the range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# WLEN drives its VDDP buffers directly, so no port buffer sits in the CLK to WLEN budget.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# CLOCK TREE
# No tree is built (pre_cts.tcl), so the timing repair of that step runs once the clocks are
# back (post_cts.tcl).
export HAUST_SDC = $(SDC_FILE)
export PRE_CTS_TCL = $(HAUST_ROOT)/flow/orfs/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HAUST_ROOT)/flow/orfs/post_cts.tcl
