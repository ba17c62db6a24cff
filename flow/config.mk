# ==============================================================================
# config.mk  ORFS design configuration of dapra_ctrl on sky130hd
# ==============================================================================

export DESIGN_NAME        = dapra_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DAPRA_ROOT)/rtl/dapra_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DAPRA_ROOT)/flow/constraint.sdc

# ---- analog drivers ----------------------------------------------------------
# Marked dont_touch in the synthesis database, ahead of every step that
# removes, sizes or adds buffers.
export POST_SYNTH_TCL     = $(DAPRA_ROOT)/flow/dont_touch.tcl

# ---- timing corners ----------------------------------------------------------
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55
