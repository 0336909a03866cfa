# Loop bench: the logic was not found from a folder with capitals in its path

**What broke.** CI on a clean clone in a temporary folder made by mktemp, whose name held capitals, failed the
loop bench at every corner: "loop.vvp: Unable to open input file", the path printed in lower
case.

**Cause.** ngspice lowers the case of a deck's text, the d_cosim model's sim_args included, so
an absolute path with capitals names another file. Runs in the project's own build folder have
no capitals and did not show it.

**Fix.** The loop deck names the compiled logic as loop.vvp, relative to the run folder in which
ngspice runs.

**Run.** A development run of 2026-12-19, before 03:41 UTC, on the working tree that commit 4696745 took (the fix with this note), schematic.
