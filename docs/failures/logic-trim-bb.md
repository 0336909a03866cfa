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
  the trim says so (DP_FAIL) and keeps the register's gain. Open: signoff/pending bb_decision_point.
- Left: near exact cancellation the ripple still bends the slope by a few %, more with a larger
  pump current: with the per-band codes of the model at tt (icode 6 in band 4) the case trim_hi
  ends 3.7 % from exact, over the logic bench's 3 % (signoff/pending: logic_bench). Tried and
  dropped: the second gain at 15/16 or 3/4 of the first (3 to 9 % off), a pair symmetric about
  the word (runs off from above), 16384 comparisons a block (no better).
- A second estimator, tried and not kept (it agrees with the first): a known constant offset of
  the split (+-1/4 unit through residue_mod's corr, no change of the cancellation gain, so no
  change of the ripple) moves bb's duty by 1/32 g_a; in trim_hi it reads g_a = 1.285 at and near
  exact cancellation, as the slope does, where the model's own figure is 1.248 (1.2 x dac_gain).
  The bench's reference is right: with the trim off, the rms of the model's output phase at
  16+1/64 is least (0.58 ps) at the word 410, g = 0.999 by the model's figure (0.90: 5.5 ps,
  0.96: 2.3 ps, 1.02: 1.1 ps, 1.06: 3.0 ps). Both estimators read bb's duty 3 % high there, with a
  pump current of icode 6 (it was within 1 % at icode 5); it is left standing as a miss.
