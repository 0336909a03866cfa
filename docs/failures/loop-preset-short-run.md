# Loop bench: the band preset's ring run too short

**What broke.** The preset search measured every band at mid-window over the 8th to 18th
rising edge of a 6 ns run; band 0 (about 2.2 GHz with the real loads) has no 18th edge there,
and the measure failed.

**Fix.** Each preset run lasts 10 ns and times the 4th to the 12th rising edge (8 periods),
which fits the lowest band at every corner with a margin.

**Run.** A development run of 2026-12-18, before 23:25 UTC, on the working tree that commit 24414ef took (the fix with this note), schematic.
