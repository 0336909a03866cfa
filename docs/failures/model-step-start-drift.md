# Step bench: the transistor loop's own start swamped the step

**What broke.** The first step bench run at tt (2026-12-19, 06:53 UTC) printed model_err_pct =
86 %: the transistors' output phase rose to 38 ps for a 20 ps step, against the model's 21 ps,
and had already moved 2.4 ps at the first delayed reference edge.

**Cause.** loopdeck::phase_step starts the loop at its lock point and steps the reference after
six periods; what is left of the start (a drift of about 2 ps a reference period in that run,
the preset's frequency error and the filter still settling) is still running when the step
comes, and theta, measured against the two periods before the step, carries it.

**Fix.** The step bench runs the same deck twice, with the 20 ps step and without it, and takes
the difference of the two output phases, once a reference period (the runs are noiseless and
alike up to the step): the start cancels and the response is the step's. The cost is a second
transient of the same length.
