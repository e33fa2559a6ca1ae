# ==============================================================================
# config.mk           one lane, hardened once for the top's sixteen (BLOCKS = lane)
# ==============================================================================
# Built by the top's flow (flow/config.mk) through the ORFS Makefile's BLOCKS rule, which runs
# this configuration to generate_abstract: lane.lef and a Liberty model for each corner.

HAYLINE_LANE := $(abspath $(dir $(DESIGN_CONFIG)))
HAYLINE_ROOT := $(abspath $(HAYLINE_LANE)/../..)
HAYLINE_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = lane
export DESIGN_NICKNAME = hayline_logic_lane
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HAYLINE_ROOT)/rtl/logic_pkg.sv \
                       $(filter-out %/logic_pkg.sv %/hayline_logic.sv %/regs.sv,$(sort $(wildcard $(HAYLINE_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(HAYLINE_LANE)/lane.sdc
# Kogge-Stone adders: without -noabc, Yosys's abc pass leaves ripple chains, which the slow
# corner can't carry through seq's window count in 16 ns
export SYNTH_ARGS    = -noabc

# The slow and fast corners for timing; the typical one only so that generate_abstract writes
# lane_typ.lib too, which the top's synthesis reads for the lane's pins
export CORNERS        = slow fast typ
export SLOW_LIB_FILES = $(HAYLINE_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HAYLINE_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export TYP_LIB_FILES  = $(HAYLINE_LIBS)/sky130_fd_sc_hd__tt_025C_1v80.lib

# 239.2 x 239.36 um: 520 sites by 88 rows, the core 12 sites and 2 rows in from each edge
export DIE_AREA  = 0 0 239.2 239.36
export CORE_AREA = 5.52 5.44 233.68 233.92
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(HAYLINE_LANE)/io.tcl
# Rails on met1 and straps on met4 only: the top's met5 straps reach the lane's met4 pins
export PDN_TCL = $(HAYLINE_LANE)/pdn.tcl

include $(HAYLINE_ROOT)/flow/common.mk

# The lane routes with no antenna fault once its diodes are in, so its detailed router takes its
# pin access from global routing (55 s and 3.5 CPU minutes each time) and skips the repair after
# detailed routing, which needs a fresh pin access for new diodes
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export DETAILED_ROUTE_ARGS          = -no_pin_access -verbose 1 -drc_report_iter_step 5
