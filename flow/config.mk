# ============================================================================
# config.mk    stock OpenROAD flow settings of the control logic
# ============================================================================

export DESIGN_NAME        = hebedge_logic
export DESIGN_NICKNAME    = hebedge_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(addprefix $(PROJECT)/rtl/,hebedge_pkg.sv synchroniser.sv fbclk_domain.sv \
                              calibration.sv sequencer.sv spi_registers.sv hebedge_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc

# slow and fast corners, repaired together
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.55

# worst slack of each corner after extraction, for the flow bench
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl
