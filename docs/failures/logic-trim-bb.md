# The DAC-gain trim could not read bb as first written

**Symptom.** The first trims of the logic bench missed exact cancellation by 6 to 50 % and could
run away to an end stop: (1) a trim on the channel's own residue at 16+1/64, (2) a decision point
calibrated with the cancellation off and a target at half or a quarter of the gain, (3) a
pseudo-random fraction each divider cycle, (4) Newton's step on the slope of bb's duty from both
sides of exact cancellation. Then, on the slope between two gains, trim_hi ended 3.7 % from exact,
over the bench's 3 % (a development run of 2026-12-19 07:22 UTC on commit 5e015c5, logic).

**Cause.** (1) At 16+1/64 the residue's pattern (3.9 MHz) is inside the loop's bandwidth and the
loop follows it; (2) far from exact cancellation the uncancelled charge of the comparisons before
moves the VCO's phase by a few ps, and since a first-order accumulator's residues follow from one
another that ripple depends on the residue and biases bb's threshold by 0.5 to 8 % of a period;
(3) a random fraction word is a random frequency, and the loop follows the divider's walk; (4)
over-cancelled, the ripple flattens the duty's slope by 10 to 30 %, so a full Newton step from
above overshoots. Underneath: bb's decision point sat at the lock point of k = 0, the edge of the
range that t_ref - t_phi0 covers in lock, so in lock bb toggled only where cancellation was
partial. Then (from the words of each iteration, a module with a print of its registers): with the
calibration fraction 0x61C9 (0.382) the slope read the gain 3 to 5 % high near exact (the words
437, 422, 412, 405, 395 against exact 410), where 0x9E37 (0.618, the same residues in the other
order) read within 1 % (432, 425, 419, 415, 412); and within a few % of g = 1 the drop moves 2.5
to 3 times as fast with the gain as a line says, so full Newton steps from below rang (512, 483,
510, 484 against 492).

**Fix** (rtl/dac_trim.sv, model/dac_trim.py). The trim runs on a fixed calibration fraction
(0x9E37), uses only the slope of bb's duty against the gain word between two gains (a and 7/8 a),
which does not hang on where the decision point is, and takes six iterations, fine steps from the
fourth (TRIM_FINE = 3: half of Newton's step from below, a quarter from above): 106 000 cycles
(0.42 ms). It needs the decision point inside the lock range (the logic bench places it 100 ps
after L0; with it where the pfd cell had it, the trim says DP_FAIL and keeps the register's gain).
A result above TRIM_MAX = 576 is an end stop too, so trimsat (DAC gain 0.83) saturates and raises
cal_failed. With the trim off the model's output phase at 16+1/64 is least at the word 410 (g =
0.999), the bench's reference. This trim was later replaced by the sign-error LMS under a dither
(docs/failures/model-frac-spur.md, docs/failures/logic-trim-lms.md).

**Run.** A development run of 2026-12-19 09:06 UTC on commit 0e8f9eb, its working tree with these
changes, logic (`signoff sim signoff/deltatile.toml logic --corner tt`): the gain error before ->
after: cold -0.69 -> +0.94 %, hop_in -0.28 -> -0.08 %, trim_hi -3.74 -> -0.08 %, trim_lo -0.28 ->
+0.73 %, trim_dp +2.76 -> -1.10 %; failures 0, cases 15, cal_refused 2, reset_unknowns 0, cpu_s
518.2; one block's scatter (1 to 3 %) is what remains.
