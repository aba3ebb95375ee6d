# sar_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROOT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/sar_ctrl.sdc

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Repair corners
# The specification runs from 1.62 V to 1.98 V and from -40 C to 85 C. The
# slow views at 1.60 V lie below it. The kit has no view above 1.95 V, so the
# fast ones stop 30 mV short of 1.98 V, and 100 C stands in for 85 C. The flow
# repairs against the cold pair, and the timing report times both
# temperatures of each, because at these supplies the delay cells and the
# logic gates move in opposite directions with temperature.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Kit cells instantiated in the RTL
# The order in which the switches close rests on these cells and on the nets
# that they drive, so they are set dont_touch right after synthesis. Ports are
# buffered on the inputs only, because the switch drivers must drive their
# switches themselves.
export HAND_CELLS = $(WORK_HOME)/hand_cells.txt
export POST_SYNTH_TCL = $(FLOW_DIR)/preserve.tcl
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# Clock nets
# clock_buffer drives every register as in the simulated netlist, and the
# clock gate drives the code register, so no tree is built under either.
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl

# CPU budget
# Other work shares the machine, so OpenROAD gets two threads.
export NUM_CORES = 2

# Fixed router seed
export OR_SEED = 1
