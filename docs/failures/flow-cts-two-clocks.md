# The flow's clock tree stopped on two clocks of one port

**What failed.** The flow bench with clk_div stated twice on its port (`create_clock -add`: clk_div
at the lock's rate and phase, clk_div_bs at band search's fastest rate, physically exclusive)
stopped in the clock tree step: `[ERROR CTS-0114] Clock clk_div_bs overlaps a previous clock.`
(`signoff sim signoff/deltatile.toml flow --corner tt`, a development run of 2026-12-22 from 11:17
UTC on the working tree that commit f468b29 took, flow; its flow.log).

**Cause.** The tree step (TritonCTS, the stock flow's cts.tcl) builds one tree a clock and
refuses a second clock on a net that already has one. It reads the SDC that the placement
wrote (3_place.sdc), so whatever the project's SDC states before the tree reaches it.

**Fix.** flow/deltatile_ctrl.sdc states clk_div_bs, its clock groups and the ratio's budget
against it only where the tree is built (`::clock_tree_built`, which flow/post_cts.tcl and
flow/report.tcl set) or a Liberty corner is named for the timing (`::liberty_corner`, which
flow/report.tcl and flow/port_sta.tcl set). The floorplan and the placement see clk_div alone,
the tree is built for it, and the timing repair after the tree (post_cts.tcl), the routing and
the figures see both; the SDC written after the tree (4_cts.sdc) carries both to the routing.

**Run.** W23 (the record of runs; commit 4d3c4e4): the flow with both clocks on clk_div, 0 route
violations, setup slack +83.29 ps at the slow Liberty corner.
