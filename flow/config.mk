# Stock flow of the kit on the encoder, platform sky130hd
export DESIGN_NAME = gunsol_encoder
export DESIGN_NICKNAME = gunsol_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(GUNSOL_ROOT)/rtl/gunsol_encoder.sv
export SDC_FILE = $(GUNSOL_ROOT)/flow/gunsol_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair and report at the slow and the fast timing corner
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(GUNSOL_ROOT)/flow/corner_report.tcl
