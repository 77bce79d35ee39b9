export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock flow repairs one corner unless it is given both
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the power grid's met4 stripes are 27 um apart, so the core spans two
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# left to itself the placer buffers ports with delay cells, which cost the code path 1 ns
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
