# ----------------------------------------------------------------------------
# config.mk    OpenROAD-flow-scripts setup of the bethall sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME        = bethall_sequencer
export DESIGN_NICKNAME    = bethall_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BETHALL_ROOT)/rtl/bethall_sequencer.sv
export SDC_FILE           = $(BETHALL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Library corners, slow hot and cold and fast
# At 1.60 V the cold ss library is the slower one for flop setup (0.36 against
# 0.28 ns), so both slow libraries are timed.
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow cold fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export NUM_CORES          = 2

# Floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

export POST_FINAL_REPORT_TCL = $(BETHALL_ROOT)/flow/report.tcl
