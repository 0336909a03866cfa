# Model bench: the charge, mismatch and die decks ran their transient twice

**What broke.** The model bench's die decks (benches/model/die.tcl) cost twice what their
transients need: each log held two 'Initial Transient Solution' blocks and its measurements twice
(the die table's run at tt of 09:13 UTC, 2026-12-20, every deck). The charge deck
(benches/model/charge.tcl) and the mismatch deck (benches/model/mismatch.tcl) are written the
same way.

**Cause.** ngspice -b (ngspice-45, as on this machine) runs a deck's dot analysis once more after
its .control section when the deck has .meas lines, even when the section ran it already with
`run`. Scratch decks of an RC (2026-12-20, about 10:15 UTC): with .meas and `run` in .control,
two runs; without the .meas lines, one; with `quit` as the section's last line, one, and the log
still ends the run with 'No. of Data Rows' (which benches/lib/deck.tcl looks for). The second run
prints the same values, so no figure showed it; only the processor time did.

**Fix.** The die, charge and mismatch decks end their .control section with `quit` (tests in
tests/test_die.tcl and tests/test_model_blocks.tcl check the deck's last lines). The noise
estimate's decks (benches/model/noise.tcl) have no .meas lines and run once. Outside the model
bench, benches/dev/pfddac_charge.tcl has .meas lines and `run` without `quit` (a development
bench, not in the sign-off configuration); the loop decks of benches/lib/loopdeck.tcl run once
(their loop deck has no .meas lines, their ring deck no .control section).

**Run.** W7 (the record of runs; commit a2d54d8, which holds the fix).
