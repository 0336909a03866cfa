# The DAC-gain trim could not read bb as first written

- Seen: the first trims of the logic bench missed exact cancellation by 6 to 50 % and could run
  away to an end stop: (1) a trim on the channel's own residue at 16+1/64, (2) a decision point
  calibrated with the cancellation off and a target at half or a quarter of the gain, (3) a
  pseudo-random fraction each divider cycle, (4) Newton's step on the slope of bb's duty from
  both sides of exact cancellation.
- Causes: (1) at 16+1/64 the residue's pattern (3.9 MHz) is inside the loop's bandwidth and the
  loop follows it, so the timing at the detector is not the residue; (2) with the cancellation
  far from exact the uncancelled charge of the comparisons before moves the VCO's phase by a few
  ps, and because a first-order accumulator's residues follow from one another (r_n-1 = r_n - F)
  that ripple depends on the residue itself and biases bb's threshold by 0.5 to 8 % of a period;
  (3) a random fraction word is a random frequency: the divider's phase walks and the loop
  follows it (t_ref - t_phi0 spread over 800 ps), and a dither of the word only adds whole VCO
  periods to the divider edges (the phase error of a first-order accumulator is fixed by N + F);
  (4) over-cancelled, the ripple flattens the duty's slope by 10 to 30 %, so a full Newton step
  from above overshoots and runs away.
  Underneath all four: bb's decision point sits at the lock point of k = 0 (the pfd cell's
  design), the edge of the range that t_ref - t_phi0 covers in lock (L0 .. L0 + Tv), so in lock
  bb toggles only where the cancellation is partial.
- Fix (rtl/dac_trim.sv): the trim runs on a fixed calibration fraction (0x61C9, dense residues,
  its pattern above the bandwidth), uses only the slope of bb's duty against the gain word between
  two gains (a and 7/8 a), which does not depend on where the decision point is, and takes full
  Newton steps from below and half steps from above. It needs the decision point inside the lock
  range: the logic bench places it 100 ps after L0 (the pfd cell's replica would have to be that
  much longer) and moves it by 50 and 60 ps; with the decision point where the pfd cell has it now
  the trim says so (DP_FAIL) and keeps the register's gain. Open then: signoff/pending bb_decision_point (removed on 2026-12-19, once bb's replica was redrawn).
- Then (with the per-band codes of the model at tt, icode 6 in band 4): the case trim_hi ended
  3.7 % from exact, over the logic bench's 3 %, and trim_dp 2.8 % (run of 07:22 UTC, commit
  5e015c5). Tried and dropped before: the second gain at 15/16 or 3/4 of the first (3 to 9 % off),
  a pair symmetric about the word (runs off from above), 16384 comparisons a block (no better); a
  second estimator, a known constant offset of the split (+-1/4 unit through residue_mod's corr,
  no change of the cancellation gain), agreed with the slope. The bench's reference is right:
  with the trim off, the rms of the model's output phase at 16+1/64 is least (0.58 ps) at the
  word 410, g = 0.999 by the model's figure (0.90: 5.5 ps, 0.96: 2.3 ps, 1.02: 1.1 ps, 1.06:
  3.0 ps).
- Cause, from the words of each iteration (the same bench, the module with a print of its
  registers, under build/, not kept): two effects, both of the loop's ripple near g = 1, which
  grows with the pump current. (a) With the calibration fraction 0x61C9 (0.382) the slope in
  trim_hi reads the gain 3 to 5 % high at and just under exact cancellation (corr stays negative
  at the words 412 and 405, exact 410): the words 437, 422, 412, 405, 395, still falling at the
  end. With 0x9E37 (0.618: the same residues in the opposite order, so the ripple left at the
  threshold by the comparisons before is another) it reads within 1 %: 432, 425, 419, 415, 412.
  (b) Within a few % of g = 1 the drop moves 2.5 to 3 times as fast with the gain as the
  straight line says, so a full Newton step from below overshoots about twice over and the
  search rings: in cold and hop_in 512, 483, 510, 484 (exact 492), in trim_dp 507, 513, 507, 517;
  the result was wherever the last step fell, and one block's count scatters by 1 to 3 % of the
  gain besides.
- Fix (rtl/dac_trim.sv, model/dac_trim.py): the calibration fraction 0x9E37, a sixth iteration,
  and fine steps from the fourth iteration on (TRIM_FINE = 3): half of Newton's step from below,
  a quarter from above, which converge under the steeper slope and average the last blocks'
  scatter. The trim takes 106 000 cycles (0.42 ms), not 89 000. With these the case trimsat (DAC
  gain 0.83) no longer ran to all ones: the search climbs slowly on the low slope and ended at
  772 without an end stop, so the trim locked where it must park; a result above TRIM_MAX = 576
  (1.125: a word above unity says the DAC's own gain is below 1, where no word cancels) is now an
  end stop too, and trimsat saturates and raises cal_failed again.
- Result (the logic bench, model, at tt: signoff sim signoff/deltatile.toml logic --corner tt,
  run started 09:06 UTC, 2026-12-19, on commit 0e8f9eb with these changes in the working tree,
  folder build/w-trim/run2): the gain error after the trim,
  before -> after: cold -0.69 -> +0.94 %, hop_in -0.28 -> -0.08 %, trim_hi -3.74 -> -0.08 %,
  trim_lo -0.28 -> +0.73 %, trim_dp +2.76 -> -1.10 %; failures = 0, cases = 15, cal_refused = 2
  (noband, trimsat), reset_unknowns = 0, cpu_s = 518.2 (372.6 before). The least margin
  to the bench's 3 % is 1.9 % (trim_dp, -1.10 %); one block's scatter (1 to 3 %) is what remains.
