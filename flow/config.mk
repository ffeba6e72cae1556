# ----------------------------------------------------------------------------
# config.mk: ORFS configuration of finro_ctrl on sky130hd
# ----------------------------------------------------------------------------
FINRO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FINRO_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = finro_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FINRO_ROOT)/rtl/finro_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FINRO_ROOT)/flow/finro_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FINRO_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(FINRO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Port buffers
# None: every port but the macro's own pins faces the array, and a buffer on SO and RD
# adds 0.16 ns (full range) and 0.29 ns (low-voltage range) to the read at tt.
export DONT_BUFFER_PORTS  = 1

# Floorplan
# Dense: the routed wire of the latch gates, RD and WD_Q switches every cycle.
export CORE_UTILIZATION   = 55
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.75

# Kit cells named in the RTL
# The platform's list is appended to this one.
export POST_SYNTH_TCL     = $(FINRO_ROOT)/flow/keep.tcl
export PRE_CTS_TCL        = $(FINRO_ROOT)/flow/cts.tcl
export DONT_USE_CELLS     = sky130_fd_sc_hd__dlrtn_2 sky130_fd_sc_hd__dlrtn_4 \
                            sky130_fd_sc_hd__dlrtp_2 sky130_fd_sc_hd__dlrtp_4
