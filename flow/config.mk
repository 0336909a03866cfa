# deltatile_ctrl through the stock OpenROAD flow (ORFS, $FLOW_HOME) on the asap7 platform.
# flow/run.tcl runs the flow with this file as DESIGN_CONFIG; nothing of the flow itself is
# changed. FLOW_DIR and RTL_DIR come from run.tcl (absolute paths of flow/ and rtl/).
export PLATFORM    = asap7
export DESIGN_NAME = deltatile_ctrl
export DESIGN_NICKNAME = deltatile_ctrl

# The logic as the tile instantiates it: every module of rtl/ but the two co-simulation
# wrappers (ctrl_cosim, loop_cosim), read by slang (read_slang, built into Yosys), which
# defines SYNTHESIS. The per-band table's packed copy is included from rtl/.
export VERILOG_FILES = $(filter-out %/ctrl_cosim.sv %/loop_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/deltatile_ctrl.sdc

# Synthesis at the slow corner (the platform's default corner is the fast one); timing repair
# and the reports at both the slow and the fast Liberty corners, RVT cells.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan: a square core at 40 % utilisation with a 2 um margin for the pins (synthesis gives
# about 6,200 cells, 640 of them flops, 770 um2; the largest parts are the trim's update, its
# product among it, and the residue modulator's product); global placement at 0.60 density.
# Placement is not timing-driven: the worst setup slack is some 450 ps at the slow corner, and
# the timing-driven passes took more than half of global placement's time.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN = 0

# Hold repair with a margin of 20 ps at both corners. The tree is built, then the SDC is read
# again with the clocks propagated before timing repair (post_cts.tcl), so that the port
# budgets count from the tree's real latency.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DELTATILE_SDC = $(FLOW_DIR)/deltatile_ctrl.sdc

# Detailed routing ends at its 20th iteration: a clean design converges in a few, and a
# layout that cannot be routed then ends with its violations counted (flow.route_violations)
# in place of 64 slow iterations.
export DETAILED_ROUTE_END_ITERATION = 20
