# The logic bench's case retry_cold waits without a bound under the planted band fault

**Symptom.** In W22 (`.ci/run` on a clean clone of commit f95573f, 2026-12-22 from 13:39 UTC) the
planted fault logic_band_compare's logic bench ran past 13 minutes in one Icarus run, the case
retry_cold (vvp, 13 minutes of processor time at 14:36 UTC), where the whole faulty bench took 45 s
in W18.

**Cause.** retry_cold waited for the trim's cold start to reach comparison 4000 with no bound on
the cycles (`while (dut.u_trim.k < 4000) @(posedge clk_ref)`). With the band search's comparison
turned round the loop never locks, the sequencer never enters TRIM, and the wait never ends: the
bench ran on to signoff's time limit instead of failing its checks.

**Fix.** The wait is bounded (200,000 reference cycles) and followed by a check that the cold
start got there. On a copy of the tree with the fault's patch applied (`tclsh benches/logic.tcl
--jobs 3`, a development run of 2026-12-22 14:37 to 14:39 UTC on the working tree that became
commit 4d3c4e4, logic) the bench ended in 109 s of wall
time with 134 failed checks (retry_cold 8 of them, 81.8 s); every other wait of the bench's cases
already had a bound.
