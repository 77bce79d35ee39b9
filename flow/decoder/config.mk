export DESIGN_NAME = decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/decoder.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the decoder is timed cold at the slow end, where the hd cells are slowest at 1.6 V
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a buffer on each of the 46 ports would outnumber the logic in every bench
export DONT_BUFFER_PORTS = 1

# the power grid's met4 stripes are 27 um apart, so the core spans two
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl

# stacks of three or more at the slow cold corner cost more than a second gate,
# so the decode is mapped to two-input gates
export DONT_USE_CELLS += $(foreach cell,or3 or4 nor3 nor4 nand3 nand4 and3 and4 a2 a3 a4 o2 o3 o4 mux maj3 xor3 xnor3,sky130_fd_sc_hd__$(cell)*)


export PRE_GLOBAL_PLACE_TCL = $(DESIGN_DIR)/keep_port_buffers.tcl
