# ==============================================================================
# config.mk           hayline_logic through the stock OpenROAD flow on sky130hd
# ==============================================================================
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh sets WORK_HOME to build/flow.
# The sixteen lanes are one block (BLOCKS = lane, flow/lane/config.mk), hardened once by the
# Makefile's BLOCKS rule and placed sixteen times; the top holds the registers, the reset
# synchronisers and the wiring. Flat, the 32,066 cells took 16 CPU minutes in each of the two
# pin-access passes (global and detailed route) and 9 in global placement (design note 11.1).

HAYLINE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HAYLINE_ROOT := $(abspath $(HAYLINE_FLOW)/..)
HAYLINE_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = hayline_logic
export DESIGN_NICKNAME = hayline_logic
export PLATFORM        = sky130hd
export BLOCKS          = lane

# SystemVerilog through slang, built into Yosys; the package first. The lane is a black box
# here, through its Liberty model.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HAYLINE_ROOT)/rtl/logic_pkg.sv \
                       $(filter-out %/logic_pkg.sv,$(sort $(wildcard $(HAYLINE_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(HAYLINE_FLOW)/hayline_logic.sdc

# Timing at the slow and fast library corners, the lane by its models at each
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HAYLINE_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(HAYLINE_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib $(ADDITIONAL_FAST_LIBS)

# Two rows of eight lanes, 20.24 um apart and 60.26 um in the middle, around a 149.6 um band
# for the registers (flow/macros.tcl); the die 2174.42 x 709.92 um. The register port, the
# clocks and the reset enter through the middle gap (flow/io.tcl), beside the registers.
export DIE_AREA  = 0 0 2174.42 709.92
export CORE_AREA = 10.12 10.88 2164.3 699.04
export IO_CONSTRAINTS = $(HAYLINE_FLOW)/io.tcl
export MACRO_PLACEMENT_TCL = $(HAYLINE_FLOW)/macros.tcl
# The outputs leave straight from the lanes' and registers' own drivers: a second buffer at
# the top cost ser16's bits 0.3 ns of the 1.9 that ser4 allows
export BUFFER_PORTS_ARGS   = -inputs
export MACRO_PLACE_HALO    = 4 4
export PLACE_DENSITY = 0.30
# Cells padded by two sites each side in global placement and one in detailed placement: packed
# beside the port gap, the register block left the detailed router 2,200 violations to clear
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

include $(HAYLINE_ROOT)/flow/common.mk

# The detailed router computes its own pin access, and the flow's repair after detailed routing
# takes what the diodes placed after global routing left, up to three passes
export SKIP_ANTENNA_REPAIR_POST_DRT = 0
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
export DETAILED_ROUTE_ARGS          = -verbose 1 -drc_report_iter_step 5
