# Step bench: the base of the transistors' response taken at the wrong edges

**What broke.** The first run of the step bench with one transient (2026-12-19 11:34 UTC, tt,
commit b735f98) stopped in model/stepcmp.py: the transistors' splits at the two edges before the
step read 0 and 2, where the sequence runs 0, 0, 2, 4 and then 6 at the step, so the model's run
could not be aligned to them.

**Cause.** loopdeck::step_response took the two reference edges before the step from the window
(t_step - 2.5 Tref, t_step - 0.5 Tref), t_step being half a period before the first delayed edge:
both ends of that window fall on reference edges (the grid is periodic from the second
comparison on), so whether the edge a period before the step or the one three periods before it
counted was a matter of femtoseconds in their crossings. The response's base was then the mean of
the phase one and three periods before the step, not one and two; the earlier bench's two runs
(with and without the step) took the same edges and their difference hid it.

**Fix.** The window is (t_step - 2 Tref, t_step): the two edges before the step lie half a
period and one and a half inside it. tests/test_loopdeck.tcl (stepresp-3) places t_step exactly
half a period before an edge, as phase_step does, and checks that the base is the two edges
before it.

**Run.** A development run of 2026-12-19 11:34 UTC on commit b735f98, schematic and model.
