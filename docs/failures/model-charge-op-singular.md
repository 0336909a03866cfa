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
(an op of the bias alone, which solves cleanly). The largest step is 5 ps, measured against 2 ps
on the same schedule at tt: the charges agree within 0.08 fC (the step per unit of k within
0.8 %), at half the processor time (91 s against about 200 s). No run is repeated.
