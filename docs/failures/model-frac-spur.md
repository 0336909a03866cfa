# Fractional spur: over -35 dBc at 16+1/64 after the trim

**What fails.** The model bench's frac_spur_dbc (channel 16+1/64, the spur at 3.906 MHz after the
DAC-gain trim has converged in the model with rtl/dac_trim.sv's algorithm, dynamic matching on,
the units drawn from the 30 seeds that the same run measures, the worst seed) stands over the
specification's -35 dBc at one corner or more in every attempt so far.

**Attempts** (each a model bench run, `signoff sim signoff/deltatile.toml model --corner C`,
schematic blocks, model fitted in the same run):

1. bb's replica redrawn, so that the trim's decision point lies inside the lock range (CI1,
   2026-12-19 09:31 UTC, commit 9facea8): tt -30.9, ss -27.3, ff -32.8 dBc. At the exact gain the
   model gave -32.2 dBc at tt: the DAC's bend (-0.252 Iu Tv) was the floor, and it was the charge
   deck's own start-up drift (docs/failures/model-charge-settling.md).
2. The pump resized for matching (degeneration, several instances; the units 15 to 19 % one
   sigma, where they are 22 to 31 %), with the charge deck settled: tt -25.98, ss -29.60, ff
   -32.15 dBc (runs of 12:41, 12:51 and 13:06 UTC on that resizing, not in the cells;
   docs/failures/pump-mismatch-spread.md). At the exact gain, no trim: -55.0, -52.6, -59.4 dBc.
3. The cells as they stand, the charge deck settled, the bias's R1 at 145 kohm (runs of 13:42 UTC,
   commit 414aec2): tt -30.6, ss -36.5, ff -27.1 dBc; thermometer (no dynamic matching) -17.4,
   -18.6, -14.0 dBc.

4. A trim whose zero is the exact gain (rtl/dac_trim.sv, model/dac_trim.py, 2026-12-20, this
   note's section "The fourth attempt" below): the word within -0.9 to +2.0 % of exact for bb's
   decision point anywhere from 200 ps before to 470 ps after the lock point at tt (4.0 GHz),
   and the spur at the trimmed word (held, no dither, equal units) at -37.4 dBc or below from
   -110 to +400 ps. In the model bench of W7 (the whole signoff run on a clean clone of commit
   a2d54d8, 2026-12-20 14:37 UTC, schematic blocks, the pfd's reset repaired, the model fitted
   in the same run): frac_spur tt -41.77, ss -36.87, ff -44.24 dBc, met at every corner; the
   row leaves signoff/pending (results below).

**Cause, as the model shows it** (the study in docs/failures/pump-mismatch-spread.md). With the
bend gone, the units' spread hardly matters under dynamic matching (-51.9 dBc with equal units at
the exact gain, -50.9 dBc at 10 % spread). What is left is the trim's own result: its gain word
lands 1 to 5 % from exact, and how far depends on where bb's decision point lies after the lock
point (equal units: -42.5 dBc at 20 ps after it, -38.8 at 60 ps, -26.4 at 80 ps). The decision
point is a replica of the reset delay; the lock point moves with the up source against the units
and with the reset delay's current, so the two part by tens of picoseconds between corners and
from die to die. The model bench reads the decision point from a bb sweep in 40 ps steps, which
is coarse against that dependence.

**Next** (before the fourth attempt). A decision point that follows the lock point (calibrated,
or taken from the loop's own bb at q = 0), a trim whose result does not depend on where bb
decides, and a finer bb sweep in the model bench.

## The fourth attempt: a sign-error LMS under a full-range dither

**What it is** (rtl/dac_trim.sv's header has it whole). The trim adds a dither to the
accumulator's input, the first difference of a phase phi_n = w_n - 2 w_n-1 + w_n-2, w_n the top 16
bits of a xorshift32 generator of fixed seed (below N = 14: phi_n = w_n - w_n-1). The mean
frequency does not move (the sum telescopes); the divider moves by whole VCO periods only, and
each residue r_n = (r0_n + phi_n) mod 1 is uniform and independent of any single w, hence of
phi_n's linear part and of every other residue. bb_n (before the cancellation: it sees the
divider's edge, not the DAC's charge) depends directly on the present residue and dither only;
the gain error reaches it through the loop's response to the uncancelled charge (1 - g) r of the
comparisons before. So the trim correlates (2 bb_n - 1) with Z_n, a geometric sum of past
regressors z = r - e12 - 30720 (lags 2 and on, the residue less the split's remainder that it
drives), and steps the word W += (bb ? Z : -Z) >>> mu: E[...] is proportional to -(1 - g),
zero at the exact gain, wherever bb's decision point lies. Only comparisons whose timing (residue
less dither, tau) lies within 1/32 of a period of a tracker of bb's threshold update the word,
and only while bb's running duty there lies within 1/8 .. 7/8. A cold start of 262144
comparisons (1.05 ms; gear mu = 1, 2, 3) ends before lock is declared; then the trim tracks
(mu = 5) in lock and across channel writes, which keep the word (below N = 14 it holds the word,
its dither off: the first-order dither's phase costs too much there, below).

**The two routes, in the model** (model/pll.py simulate with model/params_tt.json as committed,
generated on 2026-12-19 at 06:28 UTC from the model bench, C1 400 pF, and with the lpf cell's
values of today set in it, R1 1 kohm, C1 800 pF, R2 1 kohm, C3 1.6 pF; 16+1/64, equal units,
dynamic matching; 07:40 to 08:25 UTC):
- (a) bb as it is, the dither on the accumulator. With the dither at a quarter of the period
  (w uniform on 0 .. 1/4) and the regressor r, the word ran off by +11 % (decision point 41 ps
  after L0) and -14 % (150 ps) in 200,000 comparisons from the exact word: a dither that does not
  cover the whole period leaves the residues on the channel's pattern, and what Z then sees is
  the dither's own charge g phi (proportional to g, not 1 - g), weighted by where bb's threshold
  lies. That is most likely where the first look's common offset (+3e-4 at every lag, no difference
  between the gains 0.95, 1.00 and 1.05) came from. Over the full period the dither's own charge drops
  out of the correlation exactly (cov(phi_n, r_n) = 0 for every channel residue). The split's
  remainder e_after is correlated with r_n (about 1/192 of a unit): left in the regressor it
  offsets the zero by about 0.4 %, and z = r - e/16 removes it. What remains: the word lands
  +0.44 % from exact on the mean of the sweep below (0.64 % one sigma), most likely bb's
  curvature against the dither's phase (a second-order term that no linear regressor removes).
  The dither's cost (16384 comparisons after 4000, theta over 0.1 to 100 MHz, the word held at
  exact, run jit of 08:20 UTC, tt, on model/params_tt.json as generated from the release check's
  model bench run of 08:01 UTC, R1 set to 1 kohm): second order 1.67 ps rms at 16+1/64 (4.0 GHz), 0.96 ps at
  23+1/64 (5.75 GHz); first order 4.92 ps at 12+1/64 (3.0 GHz); without the dither 0.25, 0.15
  and 0.42 ps. The 3.906 MHz spur with the dither on: -64 dBc (4.0 GHz), -56 dBc (3.0 GHz),
  -76 dBc (5.75 GHz), against -51, -50 and -52 dBc at the exact word without it: the dither turns
  the residue's pattern into noise, so it raises no spur. The noise estimate (model/noise.py,
  the jitter row) does not hold the dither yet.
- (b) a sign from the cancelled charge (a comparator on each comparison's net charge, the model's
  exact charge, sign-sign LMS against sign(r - 1/2), no dither; run routeb, 08:19 UTC). 1 % of a
  period's charge is 0.133 fC there (16 units of 3.33 uA, icode 6, 250 ps). Ideal comparator:
  E[sign(Q) sign(r - 1/2)] = -0.089, +0.066, +0.073 at the words 0.97, 1.00, 1.03 of exact, so its
  zero lies about 1.5 % below exact (the split's error, about +-1 unit, 0.8 fC, correlated with
  the residue, and the loop's following of the 3.9 MHz pattern dominate the sign), and the LMS
  from 512 ended 1.80 % low. With an offset of 0.5 fC it ended 0.40 % low; with 2 fC or more the
  sign never changed and the word stayed at 512 (+3.9 %). The specification's 15 mV of mismatch
  on C2 (10.4 pF) is about 156 fC, a thousand times the signal. A sensor would need an offset
  below about 0.5 fC referred to cp (about 50 uV on C2, or a sense capacitor with a chopped or
  auto-zeroed comparator), a sample at each comparison's end (after the up pulse), and a
  regressor free of the split's error (a dither, as in (a)); it would be a new leaf cell. Route
  (a) was built.

**The decision point's range** (the converged word's error against bb's decision point less L0,
in 10 ps steps, one cold start a point from GAIN's reset word 512, equal units, dynamic matching,
16+1/64; the sweep S1, a scratch script outside the project, not kept, run 2026-12-20 on the
working tree of the trim's development on commit 39e4ed7):
- tt (the committed model/params_tt.json of 2026-12-19 06:28 UTC with today's lpf values set in
  it, Tv 249.8 ps, L0 547.0 ps, exact word 492.4), run 08:05 to 08:19 UTC: within 1 % from 0 to +270 ps, within 1.5 % from
  -110 to +400 ps, within 2 % from -200 to +470 ps (-0.80 to +1.88 Tv), within 2.5 % from -230
  to +540 ps; at and below -290 ps and above 540 ps the cold start ends with dp_fail (the word
  back to 512). Over -200 .. +470 ps: -0.89 to +1.95 %, mean +0.44 %; the spur at the trimmed
  word, held, no dither: worst -34.1 dBc (at +1.95 %).
- ss and ff: not run (the machine's cores went to the release check until 09:11 UTC, then to the
  logic and flow benches).

**What was run of the figures** (model/figures.py's frac_spur and frac_spur_die on reduced
sets, not the model bench): one seed of the committed model/params_tt.json's units (today's lpf
values set in it), 08:00 UTC: the cold start's word 491 (0.959), the spur at it held without the
dither -40.09 dBc, while the trim tracks -64.77 dBc, thermometer at that word -21.31 dBc; one die
entry made up for the test (that seed's units, iup_ratio 1.0, decision point 60 ps, DAC gain
1.06; the model bench's "die" list does not exist yet): word 487 against exact 483.0 (+0.82 %),
within 1 % of exact from 352 us on, spur -39.02 dBc held, -59.73 dBc tracking. A cold start costs
8 to 14 s of one core in model/pll.py simulate on the loaded machine (the sweep's points), so the
30 seeds of frac_spur cost about 300 s a corner (the thermometer's spur reuses the word trimmed
with dynamic matching) against about 150 s for the trim before, and 30 die seeds about 300 s
more: about 450 s a corner in all over today's, above the 300 s asked.

**W7's figures** (the model bench in the whole signoff run on a clean clone of commit a2d54d8,
2026-12-20, 14:43 to 15:12 UTC at tt, schematic; 16+1/64, dynamic matching, after the trim's cold
start of 262144 comparisons, the worst of 30 seeds):

| | tt | ss | ff |
|---|---|---|---|
| frac_spur_dbc (the word held, the dither off: the row) | -41.77 | -36.87 | -44.24 |
| frac_spur_tracking_dbc (the trim tracking, the dither on) | -57.46 | -53.97 | -51.32 |
| frac_spur_thermo_dbc (no dynamic matching, at that word) | -18.51 | -18.40 | -17.64 |
| frac_spur_die_dbc (each measured die trimmed on its own) | -28.49 (17 of 30) | -27.50 (19 of 30) | -36.05 (10 of 30) |
| dies more than 1 % from exact / DP_FAIL | 5 / 1 | 4 / 0 | 3 / 0 |

The seeds' words: tt 493 to 495 against the exact 490.9 (+0.4 to +0.8 %), ss 487 to 489 against
492.4 (-1.1 to -0.7 %), ff 484 to 490 against 486.6 (-0.5 to +0.7 %); so the row is met with the
trim as the product runs it, ss the closest, 1.9 dB inside the limit and short of the aim of
-41 dBc: there the word lands about 1 % low on every seed, a common offset of the trim at that
corner's decision point (+32.8 ps after L0) rather than the units' spread. Under a whole die's mismatch the
worst dies are those whose decision point lies far from their lock point (tt seed 10 at
+585.4 ps: DP_FAIL, the word kept; ss seed 16 at -258.3 ps: +4.19 %), and 11 to 20 of the 30 dies
give no figure at all (their lock point outside the die deck's comparisons,
docs/failures/pfd-die-mismatch.md). The loop bench's sideband at 16+1/8 and the model's
prediction of it, in the same run: tt -52.41 / -53.70, ss -56.57 / -59.02, ff -47.57 / -47.74 dBc.

**Not met / open.** The die figure's aim (-41 dBc) and its missing dies (then pending bb_spread, a row removed with W14, with
the up source's matching, pump_matching); what follows was written before W7 and stands for the
parts W7 did not change: frac_spur_die at the three
corners (not run); the range at ss and ff (not run); the word's +0.44 % mean offset and its 0.64 %
scatter at the cold start's end (the spur at 2 % error is about -34 dBc); coarse fractions, whose
residue levels lie too far apart for bb to read the gain at most decision points (the cold start
ends in dp_fail, the word GAIN's); the dither's phase (1.7 ps rms at 4.0 GHz) is not in the
jitter row's estimate (model/noise.py); the divider's cycles run from N - 4 to N + 5 under the
second-order dither (N >= 14), which the SDC's budget for the ratio (counted from a cycle of N
periods) does not hold yet; the model bench's CPU time (above); the logic bench's cases and time,
and the flow's figures on this logic, in docs/failures/logic-trim-lms.md. Not fixed: the row
stands in signoff/pending.

**Since.** The die table moved to the step bench and counts every die (docs/failures/model-die-uncounted.md);
the charge box gives the up source to phi1 + Tup' where phi1 comes after the reference
(docs/failures/model-up-pulse-phi1-late.md). In W8 (`.ci/run` on a clean clone of commit a2a9dae,
2026-12-21) frac_spur is -40.60 (tt), -37.10 (ss) and -42.43 dBc (ff), met at every corner.
