export DESIGN_NAME = mv_ctrl
export PLATFORM = sky130hd

# The netlist is the one that signoff simulates (make rtl). The stock latch map folds the latches'
# reset into their gate and data logic, which races at the reset release.
export SYNTH_NETLIST_FILES = $(MV_ROOT)/build/ctrl/mv_ctrl.v
export SDC_FILE = $(MV_ROOT)/flow/mv_ctrl.sdc
export MV_SDC = $(SDC_FILE)

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# 31 cells on a 40 um square die, which one met4 and one met5 strap of the stock grid still cross.
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4.6 5.44 35.42 35.36
export PLACE_DENSITY = 0.45
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0

# HOOKS
export POST_SYNTH_TCL = $(MV_ROOT)/flow/keep.tcl
export PRE_DETAIL_PLACE_TCL = $(MV_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(MV_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(MV_ROOT)/flow/padding.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MV_ROOT)/flow/post_cts.tcl
export PRE_CTS_TCL = $(MV_ROOT)/flow/pre_cts.tcl
