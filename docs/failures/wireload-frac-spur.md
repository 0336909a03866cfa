# frac_spur with the wire load doubled: ss from met to -26.3 dBc

**What the sweep showed.** The model bench's frac_spur_dbc (channel 16+1/64, dynamic matching, after
the DAC-gain trim, worst of 30 mismatch seeds) at wire_c = 0.3e-15 (the wire-load sweep of
2026-12-19, 17:19 to 18:15 UTC, commit 6dc993d): tt -33.76, ss -26.31, ff -30.95 dBc. At 0.15 fF
CI4 (commit d778707, the same design) printed tt -30.58, ss -36.46, ff -27.06 dBc: ss moved from met to 9 dB over the limit, while tt
and ff, unmet at both loads, moved the other way by 3 to 4 dB. docs/wireload.md has the figures of
the base run that it names.

**Cause.** Not the load's effect on the units: with the gain word exact (1 / dac_gain, no trim) the
worst seed gives -48.6 dBc at tt, -41.0 at ss and -56.3 at ff at 0.30 fF, under the limit at every
corner. The spur is set by the trim's result: the worst seed's word after the trim is 0.943 (tt),
1.008 (ss), 0.996 (ff) against the ideal 1 / dac_gain of 0.966, 0.960 and 0.962, and the trim
converges on a word that depends on where bb, the PFD's early-late decision, sits against the lock
point (bb decides at 620 ps after phi0 at tt and ss, 580 ps at ff, against lock points of 558.7,
588.3 and 503.8 ps). The doubled load moved the lock point and the decision point by some ps, and
with them the trim's word for each seed: the same mechanism as the open frac_spur row
(docs/failures/model-frac-spur.md, its three attempts), which makes the figure swing by several dB
at either load. The row stands in signoff/pending as wireload_frac_spur beside
deltatile:spec:frac_spur; a fix of that row (a decision point that follows the lock point, or a trim
insensitive to it) is the fix of this one.
