# An output's setup check removed by its own -min line

**What failed.** The first version of the planted fault `sdc_ratio_ref_clock` changed one line of
flow/deltatile_ctrl.sdc: the ratio outputs' `set_output_delay -max 2717` against clk_ref in place
of clk_div, the next line (`-min 0`) still against clk_div. Timed on the routed logic of a trial
run (2026-12-20, about 00:30 UTC, the slow Liberty corner, OpenROAD on 6_final.odb with its SPEF),
the worst setup slack stayed at +453.7 ps, as on the clean SDC, and `report_checks -to ratio[0]`
found no setup path at all: the fault would not have been caught, and a design with that slip
would have gone out with its ratio untimed.

**Cause.** set_output_delay without -add_delay replaces what the port had: the -min line against
clk_div removed the -max line against clk_ref, and the port was left with a hold check only. No
slack shows a check that is not there.

**Fix.** The fault now writes both ratio lines against clk_ref, as a copy of the core outputs'
pair above them would read; then the setup slack at the ratio outputs is about -2620 ps at the
slow corner (same run). The product's SDC gives every port's -max and -min against one clock.
And flow/report.tcl now looks for the checks themselves: every output must have a setup and a
hold path to it and every input but the clocks a setup and a hold path from it, or the report
stops and the flow bench fails. With the one-line slip it stops on "5 port checks have no path,
among them ratio[0] (setup) ..." (the same routed design, 2026-12-20, about 00:35 UTC).

**Run.** A development run of 2026-12-20, about 00:30 to 00:35 UTC, on the working tree that commit 70888a9 took (the fix with this note), flow.
