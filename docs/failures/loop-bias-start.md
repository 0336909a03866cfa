# Loop bench: the pump's bias started above the supply

**What broke.** The first whole-loop runs at tt (channel 16+1/8) kept their phase error near its
start (100 to 160 ps) for some 60 ns with the control voltage still, then swung 200 to 300 ps
the other way and crept back over the rest of the run: lock_ppm 131 and 51.

**Cause.** The run starts from initial conditions (uic). A capacitor then starts with the
difference of its nodes' initial conditions, and every node not named starts at 0 V, vdd
included, although its source holds it at 0.7 V. The bias cell's decoupling capacitors go from
vbp and vbd to vdd: with vdd at 0 V in the initial conditions they started with 0.44 V and 0.41 V
across them, so vbp and vbd began above 1 V (a 90 ns probe: vbp 1.12 V, vbd 1.09 V at 1 ns)
and came down over 60 ns through the reference's 0.49 uA. Until then the up source and the
reset delay ran at the wrong currents. A first fix, starting every node of the bias cell at its
operating point, did not help by itself, for the same reason.

**Fix.** The loop deck and the preset decks name vdd in their initial conditions, with the bias
cell's operating point (an .op of the cell at the corner and icode) for its own nodes.

**Run.** A development run of 2026-12-19, before 00:28 UTC, on the working tree that commit 74ff88a took (the fix with this note), schematic.
