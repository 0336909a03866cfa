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

**Cause, as the model shows it** (the study in docs/failures/pump-mismatch-spread.md). With the
bend gone, the units' spread hardly matters under dynamic matching (-51.9 dBc with equal units at
the exact gain, -50.9 dBc at 10 % spread). What is left is the trim's own result: its gain word
lands 1 to 5 % from exact, and how far depends on where bb's decision point lies after the lock
point (equal units: -42.5 dBc at 20 ps after it, -38.8 at 60 ps, -26.4 at 80 ps). The decision
point is a replica of the reset delay; the lock point moves with the up source against the units
and with the reset delay's current, so the two part by tens of picoseconds between corners and
from die to die. The model bench reads the decision point from a bb sweep in 40 ps steps, which
is coarse against that dependence.

**Next.** A decision point that follows the lock point (calibrated, or taken from the loop's own
bb at q = 0), a trim whose result does not depend on where bb decides, and a finer bb sweep in
the model bench. Not fixed: the row stands in signoff/pending.
