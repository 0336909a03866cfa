# The output check read one clock's path of a port timed against two

**What failed.** With phi0 stated at two rates on its port (clk_div in lock, clk_div_bs at band
search's fastest rate, flow/deltatile_ctrl.sdc) and the ratio outputs given a budget against
each, the planted fault `sdc_ratio_ref_clock` was no longer caught: `tclsh flow/port_check.tcl
--netlist` on the synthesised netlist of the flow run below, with the fault's patch applied to
the new SDC, printed `port_check: pass`, the ratio's slack +521.02 ps (launched and required by
clk_div_bs), while `report_checks -to ratio[0] -from [get_clocks clk_div]` on the same netlist
and SDC showed -3513.28 ps against clk_ref (the slow Liberty corner, clocks ideal; 2026-12-22,
about 11:19 UTC).

**Cause.** flow/port_sta.tcl took the first path that `find_timing_paths -to PORT` returned.
That command returns the worst path of each path group, one a group, in the groups' order, not
by slack: with one clock a port there was one group and the first path was the worst; with two
clocks the first was clk_div_bs's met path, and the failing one against clk_ref came second.

**Fix.** flow/port_sta.tcl takes the least slack over every path returned for the port (the
unconstrained ones left out). The test flow-57 (tests/test_flow.tcl) gives the small design's
output a met budget against one clock and a failed one against a second, in either order of the
lines: it fails on the old reading and passes on the new. With the fix the patched SDC fails
with "negative setup slack at an output: ratio[0] -3513.28 ps, launched by clk_div ..., required
against clk_ref" (same netlist, same time).

**Run.** The netlist: the flow's synthesis (1_2_yosys.v) of `signoff sim signoff/deltatile.toml
flow --corner tt`, a development run of 2026-12-22 from 11:03 UTC on the working tree that commit
b04fc85 took, flow), the logic as committed then.
