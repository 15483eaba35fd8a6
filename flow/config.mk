# Sequencer flow settings

export DESIGN_NAME = anslo_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ANSLO_ROOT)/rtl/anslo_seq.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(ANSLO_ROOT)/flow/anslo_seq.sdc

# Time and repair at both Liberty corners
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Keep the clock gate and the clk port net as drawn in the RTL
export PRE_FLOORPLAN_TCL = $(ANSLO_ROOT)/flow/keep_gate.tcl
export POST_PDN_TCL = $(ANSLO_ROOT)/flow/connect_gate.tcl

# Build the clock tree only behind the gate's AND
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk
