export DESIGN_NAME = zanscr_counter
export PLATFORM    = sky130hd

export FLOW_DIR      := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/zanscr_counter.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The pins keep clear of the core's supply straps, where a tight die left met3 spacing
# errors that the detailed router took minutes to clear.
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 10.12 10.88 99.82 99.28
export PLACE_DENSITY = 0.50
export TNS_END_PERCENT  = 100

# SLOW AND FAST CORNERS
# The stock flow repairs one corner unless both are given. ss_100C_1v60 lies below the
# 1.7 V minimum supply, so the slow corner is conservative.
export LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export EQUIVALENCE_CHECK = 0
