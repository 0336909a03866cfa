# Noise decks: a singular matrix at the operating point of an idle FinFET

**What broke.** The .noise of the loop filter (lpf, its hold switches off) and the first version
of the PFD/DAC timing deck (pfddac from its DC operating point) logged "Warning: singular matrix:
check nodes n.xl.n3#t and vdd#branch" (and n.xp.xpfd.nfu5#t), then finished after gmin stepping.
At ss the deck of the pump's sources did the same at "xu7.kb and vdd#branch" (the k inverter of
a unit). The project's deck runner counts a singular matrix as an error, so these runs failed.

**Cause.** The named node is the thermal node of a BSIM-CMG instance (the hold header N3 of lpf,
the pull-up Nfu5 of the PFD's up flop) that carries no current at the operating point. From the
first guess of 0 V on every node its row of the Jacobian is empty, and the first Newton step meets
a singular matrix.

**Fix.** The filter's .noise starts its operating point from a .nodeset near the answer (cp,
vctrl and the filter's inner nodes at the control voltage, holdb at vdd): no warning, the same
spectrum. The pump's source deck starts every unit's kb at 0 V, its answer with k at vdd. The timing deck runs from initial conditions (uic, the PFD's flops cleared, as the loop
deck does) with the bias cell's three gate voltages from sources at its own operating point.

**Run.** A development run of 2026-12-19, before 06:25 UTC, on the working tree that commit 8541e7f took (the fix with this note), schematic.
