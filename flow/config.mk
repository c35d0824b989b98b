# Stock flow of the kit on the encoder, platform sky130hd
export DESIGN_NAME = gunsol_encoder
export DESIGN_NICKNAME = gunsol_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(GUNSOL_ROOT)/rtl/gunsol_encoder.sv
export SDC_FILE = $(GUNSOL_ROOT)/flow/gunsol_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# The block sits directly above the comparator array, as wide as the array, with T entering from
# the bottom under the comparators in their order. Every other pin stays off the bottom edge.
export DIE_AREA = 0 0 199.6 40.8
export CORE_AREA = 2.76 2.72 196.84 38.08
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(GUNSOL_ROOT)/flow/pins.tcl
export PLACE_PINS_ARGS = -exclude bottom:*

# Repair and report at the slow and the fast timing corner
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLK keeps running in power-down, so every buffer ahead of the clock gate burns power while the
# encoder sleeps. CTS is kept from adding delay buffers that balance the two PD synchronizer flops
# against the gated flops, and its buffers are held to clkbuf_4.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -delay_buffer_derate 0 -no_insertion_delay -dont_use_dummy_load \
	-root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list sky130_fd_sc_hd__clkbuf_4

export POST_FINAL_REPORT_TCL = $(GUNSOL_ROOT)/flow/corner_report.tcl
