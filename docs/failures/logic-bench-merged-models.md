# Three logic-bench failures after the loop model, the capture model and the sequencer met

- Seen: the logic bench (`SIGNOFF_DIR=build/lg-m2 tclsh benches/logic.tcl --jobs 3`,
  2026-12-22 20:11 UTC, commit 1aa0738, logic) printed failures = 8: trimsat 6, trim_slip 1,
  retry_raise 1.
- trimsat. Cause: the bench's shortened cold start (skip_cold_all) moved k to the last 2048
  comparisons at the first word above TRIM_MAX (577); those comparisons still made some 80
  updates, and both cold starts ended at 575. The trim judges the word at the cold start's end
  (rtl/dac_trim.sv: sat when W reached an end of its range, or the final word lies outside
  TRIM_MIN .. TRIM_MAX), as its comments promise, so the product is right: unshortened the word
  climbs on (564, 583, 604, 627 after 16384, 32768, 49152, 131072 comparisons, 829 near the end;
  a scratch run in Verilator, 2026-12-22 20:30 UTC). Fix: shortened once the word lies 24 above
  TRIM_MAX (SKIP2_SAT_OVER): words 601 at comparisons 46713 and 100564, RETRY 0x8101, 13 passed.
- trim_slip. Cause: the check allowed one comparison off a near capture, but a near capture of
  phase_d at phi0 edge m is what frac_acc hands back from edge m + 1 to m + 2, so it reaches
  every falling edge of that divider cycle: two where the cycle spans a slip. Fix: each off
  comparison attributed to its own near capture (phi_q's: its own comparison; phase_d's: the
  falling edges of the cycle that hands it back), near read 45 ps after each edge; any other
  off comparison fails. Run: 23 off = 11 at 11 near captures of phi_q (one each) + 12 at 10 of
  phase_d (at most 2, cycles of at most 2 falling edges), none unattributed. With
  tests/faults/trim_phase_running_sum.patch on a copy of rtl/: 1194320 of 1198759 wrong, fails.
- retry_raise. Cause: the loop model waits for the reference's falling edge having planned no
  divider edge before it at the ring's speed then; the case raised vco_scale during that wait,
  and the edge came in the past (n_edge_late 1). Fix: the model takes vco_scale where it reads
  the logic's outputs (vco_use), so a change made in that wait is taken at the falling edge
  and the next events are planned at the new speed. The retry's band search then chose band 5
  (-31 counts at the preset against band 6's +31: a tie within band search's one count); the
  band check takes a band within one count of the model's. The case now raises the speed four
  cycles before the retry's band search (the case that ran away on the old model, pending row
  logic_model_speed_step): band 6, locked in 5633 cycles, 0.000 ppm; the row is removed.
- Runs: the bench (`tclsh benches/logic.tcl --jobs 3`), a development run of 2026-12-22 20:34
  to 20:43 UTC on commit 43457ef, logic: failures = 0, listed_misses = 2 (dp_hi); then a
  development run of 2026-12-22 20:47 to 20:55 UTC on commit 94e2a09 (the retry_raise change),
  logic: failures = 0, listed_misses = 2, cases = 34.
