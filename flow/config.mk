#------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of rd_control
#------------------------------------------------------------------------------
# RD_ROOT is the project's root, given by flow/run.sh.
export DESIGN_NAME        = rd_control
export DESIGN_NICKNAME    = rd_control
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(RD_ROOT)/rtl/rd_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RD_ROOT)/flow/constraint.sdc
export RD_SDC_FILE        = $(RD_ROOT)/flow/constraint.sdc

#------------------------------------------------------------------------------
# corners
#------------------------------------------------------------------------------
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#------------------------------------------------------------------------------
# floorplan and repair
#------------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.50
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# The tree is repaired once, in POST_CTS_TCL, after the SDC is read again
# with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RD_ROOT)/flow/post_cts.tcl

# Pin access costs about four CPU minutes with this OpenROAD, so detailed
# routing takes the access points that global routing stored in the database.
export DETAILED_ROUTE_ARGS    = -no_pin_access -verbose 1
