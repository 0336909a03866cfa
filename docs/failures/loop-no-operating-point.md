# Loop deck: no DC operating point

**What broke.** The loop bench's first deck (the ring with its real loads) stopped with
"Transient op failed, timestep too small" before any transient.

**Cause.** The divider's TSPC cells hold dynamic nodes that no device drives in DC: the
operating point has no solution, and gmin and source stepping both fail.

**Fix.** Every deck that holds the divider runs its transient with `uic`, from initial
conditions: osc low to start the ring, the loop filter at the preset control voltage, the PFD's
flops cleared, every other node at 0 V with the supply on.

**Run.** A development run of 2026-12-18, before 23:25 UTC, on the working tree that commit 24414ef took (the fix with this note), schematic.
