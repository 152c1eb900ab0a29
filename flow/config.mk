# hrd_seq or hrd_seq_pair, from scripts/flow_seq.sh
export DESIGN_NAME = $(FLOW_TOP)
export DESIGN_NICKNAME = $(FLOW_TOP)
export PLATFORM = sky130hd

# the project's own gate netlist, which the channel benches simulate as transistors
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/seq/$(FLOW_TOP).v
export SDC_FILE = $(PROJECT_ROOT)/flow/$(FLOW_TOP).sdc

# the grid's met4 and met5 straps have a pitch of 27 um, so the core is kept above it
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# the kit cells of rtl/hrd_seq.sv stay as drawn, and the lo and chop drivers buffer the outputs
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_drivers.tcl
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# ss at -40 C is the slower of the kit's 1.60 V corners for these cells, as for the channel's ss_cold
export KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
