# Step bench: the transistor loop's own start swamped the step

**Symptom.** The first step bench run at tt (2026-12-19 06:53 UTC) printed model_err_pct = 86 %:
the transistors' output phase rose to 38 ps for a 20 ps step, against the model's 21 ps, and had
already moved 2.4 ps at the first delayed reference edge.

**Cause.** loopdeck::phase_step starts the loop at its lock point and steps the reference after a
few periods; what is left of the start (some 2 ps a reference period then: the preset's frequency
error, the filter still settling) is still running when the step comes, and theta carries it. The
preset's ring decks carry part of the loop's loads only (the whole deck's ring ran 185 ppm slow at
tt, 1044 ppm at ss at the preset's vctrl0), and the lock probe's lock point, with cp held, is not
the loop's (17 ps off at ss).

**Fix.** Two transients, with the 20 ps step and without it, 4 + 24 periods each (117 ns), and the
difference of the two output phases once a reference period: the start cancels. The model's
response is the same difference of two model runs, aligned to the transistors' splits and with the
base at the same two edges (docs/failures/model-step-base-window.md). On commit 7c1e4d0 (a
development run of 2026-12-19 12:47 to 13:20 UTC on commit 7c1e4d0, schematic and model):
model_err_pct tt 1.54 %, ss 3.71 %, ff 7.78 %, the bench 767.6 to 954.4 s of processor time, the
two transients 70 % of it; the run without the step moved +19.73 ps over the response at tt.

**Tried, not kept: one transient.** (1) From a start held still by moving the preset's vctrl0 and
the lock point (three variants, 2026-12-19 11:34 to 12:08 UTC): tt 16.2 to 82.3 %, ss 52.4 to
200 %. (2) From the loop's own lock (a development run of 2026-12-20 22:55 UTC on commit bb155de,
its working tree uncommitted, schematic and model: the control voltage moved by the whole deck's
ring, +0.078 mV at tt, then a closed-loop run of 16 periods whose charge law gave the lock point
with the pump on the filter, 532.7 ps against the held probe's 549.3 ps): the single transient
17.17 % at tt (the same run less the run without the step 1.21 %); without the step the output
phase still fell to -3.32 ps at period 7 and ended -2.40 ps. 17.2 % leaves no margin under 20 %,
so the bench keeps its two transients; one would save about a quarter of their processor time (737
s in place of 954 s). The deck's start still drifts by a few ps; the pump's current climbing from
the bias's operating point over the first comparisons is the first suspect.

**Run.** CI1 (the record of runs; commit 9facea8), the first fix with 6 + 36 periods a run: tt
6.0 % in 1660 s of one core, ss 14.6 % in 1552 s; ff stopped on 'Timestep too small' at 12.4 ns
(mended by 0.1 fF on the bb replica's en in the pfd cell, commit 7c1e4d0).
