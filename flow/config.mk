# AMBIT sequencer flow settings

export DESIGN_NAME = ambit_seq
export DESIGN_NICKNAME = ambit_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ambit_seq.sv $(DESIGN_DIR)/../rtl/ambit_seq_sampler.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export AMBIT_BUDGET = $(abspath $(DESIGN_DIR)/../benches/budget.inc)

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

# Keep enable flops out
# Their setup time at the slow corner is 0.68 ns against 0.36 ns for a plain
# flop, and synthesis maps the last comparison's samplers to them.
export DONT_USE_CELLS = sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__edfxbp_1

# Place without timing-driven buffering
# Timing-driven placement split the load of dp and dn behind a second buffer,
# which added about 0.27 ns to the decision path at the slow corner.
export GPL_TIMING_DRIVEN = 0

# Size the die
# A 70 um die left the detailed placer no room once timing-driven placement
# was off.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.50

# Set repair margins
# Setup is repaired to a 0.2 ns margin, which leaves room for the parasitics
# that routing adds to the decision and control paths after the last repair.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT = 100

# Attempts not kept
# Each was a routed run timed at the slow corner. Unbuffered decision inputs
# left 0.34 ns of setup slack, but they load the detector with seven gates
# and their wire. The decision and control ports on one die edge lost 0.05 ns,
# and sizing free of the cell footprint 0.01 to 0.02 ns. With buf_16 barred
# from the input buffers, 8 ps of slack was left.

export NUM_CORES ?= $(shell nproc)
