# The logic and flow benches' time in CI

**Symptom.** The logic bench ran its 17 Icarus cases one after another, the step case and the
reset test after them, so its wall time was the sum of theirs, and its planted fault
(logic_band_compare) reruns it whole. The flow bench's planted fault (sdc_ratio_ref_clock) was
caught only by the flow's setup slack, so the faults group reran the whole flow (some 25 minutes
and more than 2,600 s of processor time) for a two-line slip in the SDC.

**Cause.** No case of the logic bench depends on another (each is its own vvp run from its own
reset); the order was only the script's. The SDC's slip shows long before the layout: the ratio
outputs are a register and an inverter from the port, so a budget against the wrong clock fails on
the synthesised netlist already. The flow's cost is the logic's size (8492 cells, 7375 from
synthesis, 940 flops) and the detailed router's first three passes, which route every net whatever
the violations (15:34 of wall time, 1839 s, of the flow's 25 minutes in the first run below).

**Fix.** benches/logic.tcl runs every Icarus run through run_pool, four at once (--jobs N for
fewer), longest first (longest_first), each one's processor time summed into cpu_s, the results
read and counted in the cases' own order as before; a case that crashes, is killed or cannot start
is still a result and a failure (tests/test_logic_bench.tcl). No case, check or listed miss
changed. flow/port_check.tcl: the flow's synthesis alone, then OpenSTA with the SDC at the slow
Liberty corner, clocks ideal: every output timed and every output's setup slack 0 or more, and
every leaf cell a library's (tests/test_flow.tcl, flow-50 to flow-56); the fault is caught there
in well under a minute.

**Runs.** Development runs of 2026-12-20 22:46 to 2026-12-21 00:04 UTC on commit bb155de, its
working tree uncommitted, the machine shared (folders under build/h5, not kept):
- the logic bench (`signoff sim signoff/deltatile.toml logic`, 23:57 UTC, load 2 to 5): failures
  0, listed_misses 3, cases 17, cal_refused 2, reset_unknowns 0, step_diff_pct 3.551, cpu_s 760.8,
  wall_s 195.0 (trim_hi 167.7 s, trim_lo 143.8, dp_hi 141.1, dp_lo 140.2, the others 29.2 s or
  less): the bench's wall time its longest case's and a little more;
- the logic bench with tests/faults/logic_band_compare.patch on a copy (23:34 UTC): failures 76,
  cpu_s 125.8, wall_s 69.6;
- the flow (`tclsh flow/run.tcl`, 22:46 to 23:11 UTC): route_violations 0, slack +103.37 / +57.27
  ps slow, +278.40 / +11.27 ps fast, cpu_s 2655.0, wall_s 1511.9; through signoff (23:40 UTC, the
  machine less loaded): the same figures, cpu_s 2453, wall_s 981.4;
- flow/port_check.tcl on copies of flow/ and rtl/ (2026-12-21 00:03 UTC): clean output_setup_slack_ps
  320.71, pass, cpu_s 41.3; with tests/faults/sdc_ratio_ref_clock.patch -3672.98 ps ("negative setup
  slack at an output: ratio[0] ... required against clk_ref"), exit 1, cpu_s 36.9.
Then W8 (the record of runs; commit a2a9dae, which holds both changes): the logic bench 226 s of
wall time, its fault's rerun 25 s, the SDC's fault by the own check 33 s.
