# Phase generator flow settings

export DESIGN_NAME = phase_gen
export DESIGN_NICKNAME = phase_gen
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/phase_gen.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the supply range
# The IP runs from 1.62 to 1.98 V, but the kit's sky130_fd_sc_hd Liberty stops at
# 1.60 V (ss_100C_1v60) and 1.95 V (ff_n40C_1v95). These two are the nearest and
# stand in for the slow and fast ends. No library in the kit covers 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small die
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export NUM_CORES = 2

# Extraction rules for sign-off timing, worst RC at the slow end and best at the fast
RULES_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
SLOW_RCX_RULES = $(RULES_DIR)/rules.openrcx.sky130A.max.calibre
FAST_RCX_RULES = $(RULES_DIR)/rules.openrcx.sky130A.min.calibre

# Keep out the cells whose copy in the flow's platform GDS fails licon.8a in Magic's full deck,
# while the kit's own copy of the same cells is clean
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__a2111oi_0
