# Model bench: the charge deck's operating point met a singular matrix

**What broke.** The first version of the model bench's charge deck (benches/model/charge.tcl,
pfddac above its bias, from its DC operating point with the PFD's flops set by .ic) logged
"Warning: singular matrix: check nodes n.xp.xpfd.nf05#t and xp.xpfd.q0b" (and nfu5#t, nf15#t)
before gmin stepping found the point. The project's deck runner counts a singular matrix as an
error, so the run failed; with a largest step of 10 ps the transient then stopped on 'Timestep too
small' at the first phi0 edge (2.635 ns, node ref).

**Cause.** The named nodes are the thermal nodes of BSIM-CMG instances of the PFD's flops (shmod
= 0) that carry no current at the point the .ic imposes: their rows of the Jacobian are empty at
the first Newton step.

**Fix.** The deck runs from initial conditions (uic) with no operating point of the whole pfddac:
vdd and cp named, the flops cleared, and the bias cell's every node at its own operating point
(an op of the bias alone, which solves cleanly). A largest step of 5 ps (the charges within
0.08 fC of a 2 ps run at tt, at half the processor time) passed at tt and ss but stopped the ff
deck on 'Timestep too small' at 6.63 ns, 32 ps after a phi0 edge (node ref): the deck runs with
2 ps from the start at every corner, the step of the development bench that ran at all three.
No run is repeated.

The same first Newton step failed in the model bench's mismatch deck (thirty copies of the pump
cells from their operating point) at ss, at a unit's idle k switch (xu17_7.n4) and then at a
bias copy's idle start-up device (xb9.n7): each copy starts from a .nodeset at its answer, kb at
0 V and the bias nodes at the nominal bias's operating point.

**Run.** A development run of 2026-12-19, before 06:43 UTC, on the working tree that commit 00204f6 took (the fix with this note), model on the schematic blocks.
