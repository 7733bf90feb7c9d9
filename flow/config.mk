# ---------------------------------------------------------------------------
# config.mk: stock OpenROAD flow of pll_ctrl on sky130hd
# ---------------------------------------------------------------------------

SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ---------------------------------------------------------------

export DESIGN_NAME        = pll_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SOURCE_DIR)/../rtl/pll_ctrl.sv $(SOURCE_DIR)/../rtl/fdiv_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SOURCE_DIR)/pll_ctrl.sdc

# The count is read half a period after the falling ref edge that samples it,
# through the Gray decode and the window arithmetic. The platform's ripple
# adders of full-adder cells left that path 13 ns too slow at the slow corner
# in the synthesized netlist, so the adders are left to abc.
export ADDER_MAP_FILE :=

# ---- corners --------------------------------------------------------------

# The kit's sky130hd Liberty has no view at the specification's ends (1.71 V
# at 125 C and at -40 C, 1.89 V at -40 C). The slow views are ss at 1.60 V,
# below the lowest supply, at 100 C, the kit's hottest, and at -40 C, where
# cells at low supply can be slower than hot. The fast view is ff at 1.95 V
# and -40 C, above the highest supply at the coldest end.
export CORNERS             = slow slow_cold fast
export SLOW_LIB_FILES      = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ------------------------------------------------------------

# A sparse core keeps the detailed router's work down, which dominates the
# flow's time: at 40% and density 0.60 it took 23.7 CPU minutes, at 25% and
# 0.45 it took 16.0 (four cores, same RTL).
export CORE_UTILIZATION = 25
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.45

# ---- timing repair --------------------------------------------------------

# Port budgets count from the clock's mean arrival at the registers, which
# exists only once the tree is built. The flow's own repair after the tree is
# skipped, and post_cts.tcl reads the constraints again and repairs instead.
# SDC_FILE is gone by then, so the path travels under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SOURCE_DIR)/post_cts.tcl
export PLL_CTRL_SDC           = $(SDC_FILE)

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair works on the worst 5% of the failing endpoints, the setting that the
# flow's manual gives for run time. At 100% the floorplan's repair alone ran
# for over six minutes without gaining on the worst path.
export TNS_END_PERCENT = 5

# ---- reports --------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(SOURCE_DIR)/final_corners.tcl

# ---- run ------------------------------------------------------------------

export NUM_CORES ?= $(shell nproc)
