# ash_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 (flow/run.sh runs it in build/flow)
export DESIGN_NAME     = ash_ctrl
export DESIGN_NICKNAME = ash_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ASH_ROOT)/rtl/ash_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ASH_ROOT)/flow/ash_ctrl.sdc

# both corners in every repair; typical Liberty only for synthesis' ABC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# 120 um core: the kit's power ring wants 100 um or more, 20 um inside the die
export DIE_AREA        = 0 0 160 160
export CORE_AREA       = 20 20 140 140
export PLACE_DENSITY   = 0.50

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_CLUSTER_DIAMETER = 60

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# decap cells break rule M1.b; fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# per-corner slack after extraction
export POST_FINAL_REPORT_TCL = $(ASH_ROOT)/flow/corners.tcl

export OR_SEED = 7
