# Fractional spur: over -35 dBc at 16+1/64 after the trim

**Symptom.** The model bench's frac_spur_dbc (channel 16+1/64, the spur at 3.906 MHz after the
DAC-gain trim has converged in the model, dynamic matching on, the units of the run's 30 measured
seeds, the worst seed) stood over -35 dBc at one corner or more in three attempts: 1. bb's replica
redrawn (CI1, the record of runs): tt -30.9, ss -27.3, ff -32.8 dBc, the floor the DAC's bend
(-0.252 Iu Tv), the charge deck's own start-up drift (docs/failures/model-charge-settling.md);
2. the pump resized for matching, the charge deck settled (runs of 2026-12-19 12:41 to 13:06 UTC
on a resizing not in the cells, docs/failures/pump-mismatch-spread.md): -25.98, -29.60, -32.15
dBc, at the exact gain with no trim -55.0, -52.6, -59.4; 3. the cells then, R1 at 145 kohm (a
development run of 2026-12-19 13:42 UTC on commit 414aec2, model): -30.6, -36.5, -27.1 dBc.

**Cause.** With the bend gone the units' spread hardly matters under dynamic matching (-51.9 dBc
with equal units at the exact gain, -50.9 at 10 %): what is left is the trim's own word, 1 to 5 %
from exact, and how far depends on where bb's decision point lies after the lock point (-42.5 dBc
at 20 ps, -38.8 at 60 ps, -26.4 at 80 ps), which moves with the up source from die to die.

**Fix: the fourth attempt, a sign-error LMS under a full-range dither** (rtl/dac_trim.sv's header
has it whole; model/dac_trim.py its twin). The dither is the first difference of a phase phi_n =
w_n - 2 w_n-1 + w_n-2 (first order lower down), so the mean frequency does not move and every
residue is uniform and independent of the dither's linear part; the trim correlates bb with a
geometric sum of past regressors z = r - e/16, whose mean is proportional to -(1 - g): its zero is
the exact gain wherever bb decides, as long as the comparisons' timings reach it. A dither over a
quarter period only ran the word off by +11 % and -14 %; a sensor on the cancelled charge would
need an offset under about 0.5 fC (route (b), not built). The dither's cost in the model (run of
2026-12-20 08:20 UTC): second order 1.67 ps rms at 16+1/64, first order 4.92 ps at 12+1/64. The
range in the model (a development run of 2026-12-20 08:05 to 08:19 UTC on commit 39e4ed7, its
working tree uncommitted, model): the word within 2 % of exact for the decision point from -200 to
+470 ps after L0 at tt (-0.89 to +1.95 %, mean +0.44 %, 0.64 % one sigma), within 1 % from 0 to
+270 ps, dp_fail at and below -290 ps; the spur at the trimmed word -37.4 dBc or below from -110
to +400 ps. The logic bench's cases and the flow on this logic: docs/failures/logic-trim-lms.md.

**Run.** W7 (the record of runs; commit a2d54d8), the worst of 30 seeds after a cold start of
262144 comparisons: frac_spur tt -41.77, ss -36.87, ff -44.24 dBc (met; tracking -57.46, -53.97,
-51.32; thermometer -18.51, -18.40, -17.64), frac_spur_die -28.49, -27.50, -36.05 dBc (17, 19 and
10 of 30 dies measured); the loop bench's sideband at 16+1/8 against the model's, tt -52.41 /
-53.70, ss -56.57 / -59.02, ff -47.57 / -47.74 dBc. Since, the die table counts every die
(docs/failures/model-die-uncounted.md), and in W8 frac_spur is -40.60, -37.10, -42.43 dBc.
