# Power bench: the split-supply loop deck stopped at its first step under KLU

**What broke.** The power bench's first run (tt, development run at channel 16+1/8, 2026-12-19
07:36 UTC) stopped at once: ngspice said 'doAnalyses: out of memory', then 'run simulation(s)
aborted', after 0.04 s of processor time.

**Cause.** benches/lib/loopdeck.tcl's deck with split supplies (each block of the core on its own
source vdd_BLOCK) still holds the shared source `vdd vdd 0 {vdd}`, and in that deck nothing else
touches the node vdd. With KLU (the loop decks' solver option) the run stops on that idle source.
Measured on a 0.1 ns slice of the same deck: as written it stops; without the shared source, or
with the default sparse solver, it runs; with the supplies shared it runs.

**Fix.** The power bench drops that source and its initial condition from the deck text
(power::drop_idle_vdd, benches/power/deck.tcl, with tests), after checking that no element line
names the node; the deck builder itself is the loop deck library's, which could leave the shared
source out of a split deck.

**Run.** A development run of 2026-12-19 07:36 UTC on the working tree that commit 537f6d1 took (the fix with this note), schematic.
