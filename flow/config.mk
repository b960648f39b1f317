# ---------------------------------------------------------------------------
# config.mk  ORFS design settings for hantrim_logic on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_LIBS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hantrim_logic
export PLATFORM    = sky130hd
export WORK_HOME   = $(PROJECT_ROOT)/build/flow

# ------------------------------------------------------------ sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/hantrim_cal.sv $(PROJECT_ROOT)/rtl/hantrim_logic.sv
export SDC_FILE           = $(FLOW_DIR)/hantrim_logic.sdc

# ORFS takes ABC's target from the SDC by a text pattern that misses a Tcl
# variable, and in the SDC's unit, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 125000

# ------------------------------------------------------------ corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------ floorplan
export DIE_AREA       = 0 0 90 90
export CORE_AREA      = 10 10 80 80
export PLACE_DENSITY  = 0.45

# conb_1 beside some cells breaks npc.2 in the GDS, and the block is small
# enough to pad every cell by one site in detailed placement.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------ repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ------------------------------------------------------------ reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
