# Model bench at ff with the wire load doubled: the mismatch deck stopped on 'Timestep too small'

**What broke.** In the first wire-load sweep (`make wireload`, wire_c = 0.3e-15, 2026-12-19 from
16:33 UTC, commit 380e31d) the model bench at ff stopped in its mismatch deck (30 copies of the pump
cells, each with its own threshold draws): "TRAN: Timestep too small; time = 4.69139e-10 ... trouble
with node xb14.rs", the source node of seed 14's bias (R1 to ground). So the ff corner had no model
figure at the doubled load.

**Reading it.** The same deck run alone stopped at the same time, 0.469 ns, with a largest step of
1 ns in place of 20 ns, and with 1 fF more on that node: not the step control and not the node's
capacitance. Each copy starts from the nominal bias's operating point (a `.ic` from an operating
point of the bias without mismatch), which seed 14's bias is far from; the trapezoidal rule rings
on the stiff nodes of such an inconsistent start. With Gear's integration the deck ran to its end
at ff at both loads, at tt and at ss at both loads.

**Fix.** The mismatch deck integrates with `method=gear` (benches/model/mismatch.tcl). Nothing
switches in it; it settles for 2 us and reads each current at 1.8 and 2 us. The settled currents
agree with the trapezoidal rule's to 0.05 % (seed 1's unit 0 and seed 14's unit 3 and up source, at
tt and ff, wire_c 0.15e-15: 3.9593 against 3.9601 uA, 2.6557 against 2.6569 uA, -114.513 against
-114.521 uA; 5.7511 against 5.7521 uA at ff), far below the spreads that the deck measures (22 % and
more); at ss the currents at 0.15e-15 and 0.3e-15 agree to 1e-6.

**Run.** W1 (the record of runs; commit 380e31d), the sweep that stopped; W2 (commit 6dc993d) ran with the fix.
