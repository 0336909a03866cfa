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

# Floorplan: a square core at 40 % utilisation with a 2 um margin for the pins (synthesis gave
# 7375 cells, 940 of them flops, 961.7 um2, in the run named under the router's settings below;
# the largest parts are the trim's update, its product among it, and the residue modulator's
# product); global placement at 0.50 density
# (0.60 before). Placement is not timing-driven (the worst setup slack was some 450 ps at the slow
# corner when this was chosen), and the timing-driven passes took more than half of global placement's time.
# Tried, not kept: 30 % and 0.40 (`tclsh flow/run.tcl --out build/h5/flowB`, 2026-12-20 from
# 23:21:54 UTC, stopped in detailed routing): the router's first pass was no quicker (1506
# violations, 4:59 of wall time and 10:17 of processor time, against 1577, 4:36 and 8:53 at
# 40 % and 0.50 in the run named under the router's settings below).
# The ports are not buffered (the flow's buffer_ports): an output's flop and its inverter drive
# the pin themselves, sized by the timing repair, in place of a buffer of some 35 ps more on the
# way to the core (the outputs to the core bind the setup slack at the slow corner).
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50
export GPL_TIMING_DRIVEN = 0

# Hold repair with a margin of 20 ps at both corners. The tree is built, then the SDC is read
# again with the clocks propagated before timing repair (post_cts.tcl), so that the port
# budgets count from the tree's real latency.
# The setup margin makes the repair size up and split the loads of every path with less than
# 75 ps (the outputs to the core bind at the slow corner; with a margin of 0 they were left at
# +14.44 ps in W18). With the ports unbuffered (above) and this margin the slow corner's setup
# slack was +58.05 ps on the logic of then, +93.64 ps with the status word's own copies of band
# and fast (rtl/deltatile_ctrl.sv), and +81.55 ps with the channel's handshake and the reset
# synchroniser besides, hold at the fast corner +14.19, +15.52 and +13.60 ps (`signoff sim
# signoff/deltatile.toml flow --corner tt --out build/fl2`, fl3 and fl4, 2026-12-22 11:20 to
# 12:33 UTC, the flow's figures). With clk_div timed at the fastest ring of the operating range
# (flow/deltatile_ctrl.sdc's clk_div_bs, 1181 ps at every Liberty corner) and frac_acc's sum made
# for depth, the slow corner's setup slack is +70.22 ps, bound by the ratio outputs against
# clk_div_bs (the core outputs +83.23 ps), hold +54.64 ps; the fast corner +190.52 and +14.60 ps
# (`SIGNOFF_DIR=build/fl-sdc tclsh flow/run.tcl`, 2026-12-22 19:51 to 20:12 UTC, commit 4a5359c).
# The project holds the slow corner's setup slack at +50 ps or more (the row
# flow_setup_slow_margin in signoff/deltatile.toml).
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 75
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DELTATILE_SDC = $(FLOW_DIR)/deltatile_ctrl.sdc

# Detailed routing ends at its 20th iteration: a clean design converges in a few, and a
# layout that cannot be routed then ends with its violations counted (flow.route_violations)
# in place of 64 slow iterations. Its time is in its first three passes, which route every net
# (the later ones only the tiles with violations), and in pin access, which the global route
# step runs and the router then runs again: `tclsh flow/run.tcl --out build/h5/flowA`
# (2026-12-20, 22:46:05 to 23:11:17 UTC, the working tree of then, the machine shared) took
# 15:34 of wall time and 1934 s of processor time in detailed routing (pin access 1:38; passes
# 4:36, 4:31, 1:26, 0:18, 0:00 with 1577, 101, 57, 2, 2 violations left, then 2:38 to clear the
# last 2), 3:12 in global routing (its pin access 2:37), 1:49 in global placement; the whole
# bench cpu_s 2655.0, wall_s 1511.9, and route_violations 0, setup/hold slack +103.37/+57.27 ps
# at the slow corner, +278.40/+11.27 ps at the fast. The same configuration through signoff
# (`signoff sim signoff/deltatile.toml flow --out build/h5/flowC`, from 23:40:38 UTC, the
# machine less loaded) printed the same figures with cpu_s 2453 and wall_s 981.4, the router
# 9:34 of it (its passes 3:12, 2:25, 0:58, 0:15, then 1:23).
export DETAILED_ROUTE_END_ITERATION = 20

# The flow's own metric reports at each step (report_metrics: checks, slacks, power at every
# corner) are not read: flow/report.tcl times the routed design, and the routing violations
# come from the detailed router's own metric, which it writes either way.
export SKIP_REPORT_METRICS = 1
