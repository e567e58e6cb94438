# midcol_seq on sky130hd

export DESIGN_NAME     = midcol_seq
export DESIGN_NICKNAME = midcol_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MIDCOL_ROOT)/rtl/midcol_seq.sv
export SDC_FILE           = $(MIDCOL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Size the die for the 56 pins rather than the cells
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.5

# Repair at both Liberty corners, not the platform's typical one
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
