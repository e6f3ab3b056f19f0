# knitclock_logic on ASAP7
# Paths count from build/flow, where run_flow.sh starts the flow.
PROJECT = ../..

export DESIGN_NAME     = knitclock_logic
export DESIGN_NICKNAME = knitclock_logic
export PLATFORM        = asap7
export ASAP7_USE_VT    = LVT

# read the SystemVerilog sources
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/knitclock_logic.sdc

# Map for the time that the words get from the falling-edge capture to the loop filter's
# registers: the 1,800 ps of the shortest half period less the uncertainty and the clock
# tree's skew between the edges. The adders are left to Yosys' own parallel-prefix mapping,
# because the platform's full-adder map gave ripple chains that missed that half period by
# 0.3 ns at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 1700
export ADDER_MAP_FILE =

# synthesise at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# The SDC's clock uncertainty carries most of the hold margin, and the repair adds 10 ps to it
# for what routing takes away (4 ps at the fast corner with 5 ps here).
export HOLD_SLACK_MARGIN = 10

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.60

# Pad every cell by two sites in global placement and one in detailed placement, and take
# more of M2 and M3 from the global router so that more of the wiring goes to M4 and M5. The
# detailed router's first pass then leaves fewer end-of-line keep-outs on M2, and the
# passes after it converge faster.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# The detailed router's own settings are read by its stage alone, so a change to them
# reruns the flow from detailed routing (run_flow.sh route).
export PRE_DETAIL_ROUTE_TCL = $(PROJECT)/flow/detail_route.tcl

# Repair setup and hold once the tree is built, after the SDC is read again with the
# clock_tree_built flag set, so that the register-port budgets count from the mean
# clock arrival at the registers.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT)/flow/post_cts.tcl
export KNITCLOCK_SDC          = $(SDC_FILE)

# Skip the incremental repair after global routing, which has left the detailed router
# stopping with DRT-9419 after a far-missed clock on this machine. The repair after the
# clock tree covers both corners.
export SKIP_INCREMENTAL_REPAIR = 1

export OR_SEED = 7
