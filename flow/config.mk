# AMBIT sequencer flow settings

export DESIGN_NAME = ambit_seq
export DESIGN_NICKNAME = ambit_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ambit_seq.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Repair at the slow and the fast end of the supply and temperature range
# Slow is ss at 1.6 V and -40 C, the specification's worst case, and fast is
# ff at 1.95 V and -40 C, where the hold margin is least.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Map for area
# The speed script builds deeper cones behind dp, dn and md, which arrive
# only 0.5 ns before the falling edge that samples them.
export ABC_AREA = 1

# Size the die
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.50

# Set repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT = 100

export NUM_CORES ?= $(shell nproc)
