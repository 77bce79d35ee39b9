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

# a buffer on each of the 38 ports would outnumber the logic in every bench
export DONT_BUFFER_PORTS = 1

# the power grid's met4 stripes are 27 um apart, so the core spans two
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl

# every bench simulates these cells, so the decode is mapped for area to
# two-input NAND gates, XOR gates and inverters of drive 1 and 2. A NOR2 of
# drive 2 cannot drive a dump control (63 fF at most at ss_n40C_1v60 against
# 87 fF), and the resizer would buffer it.
export ABC_AREA = 1
export DONT_USE_CELLS += $(foreach cell,nor2 or3 or4 nor3 nor4 nand3 nand4 and3 and4 a2 a3 a4 o2 o3 o4 mux maj3 xor3 xnor3,sky130_fd_sc_hd__$(cell)*)
export DONT_USE_CELLS += $(foreach size,3 4 6 8 12 16,sky130_fd_sc_hd__*_$(size))
export DONT_USE_CELLS += sky130_fd_sc_hd__xor2_2 sky130_fd_sc_hd__xnor2_2
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/pre_floorplan.tcl

# the pre-floorplan hook sizes the drivers, and no step repairs timing after it:
# the floorplan's repair upsizes every gate on a failing path, and timing-driven
# placement, the clock tree step and global routing would add buffers
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
