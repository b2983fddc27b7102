# Niaplex training logic on the stock ORFS asap7 flow (flow/run_flow.sh)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
NIAPLEX_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM         = asap7
export DESIGN_NAME      = niaplex_logic
export DESIGN_NICKNAME  = niaplex_logic

export VERILOG_FILES    = $(sort $(wildcard $(NIAPLEX_ROOT)/rtl/*.sv))
export SDC_FILE         = $(FLOW_DIR)niaplex_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders are left to ABC rather than mapped to ripple chains of full adders, which
# takes about 600 ps off the longest word-clock path at the slow corner.
export ADDER_MAP_FILE =

# Synthesis maps to the slow library alone. The SDC's first period is the 1333 ps word
# clock, so the gearbox clock's 666.5 ps is given to ABC here, rounded down.
export CORNER           = WC
export ABC_CLOCK_PERIOD_IN_PS = 666

# both library corners in every timing step
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# repair
# Setup repair can't close train_meas's word-clock path and spent most of the clock
# tree step on it, so only the worst endpoint is repaired. The clock tree step's repair
# clears hold, and global routing's is skipped.
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 0
export SKIP_LAST_GASP     = 1
export SKIP_INCREMENTAL_REPAIR = 1

# no IR drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
