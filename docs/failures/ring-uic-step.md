# Ring bench: "timestep too small" with the divider as load

**What broke.** With the real divider and retimer on osc, and every run started with uic, the
ring bench's runs of the lower bands stopped at about 1 ns with "Timestep too small ... trouble
with node vctrl".

**Cause.** Those bands had a largest time step of 7 to 10 ps (a fiftieth of their period). From
the uic start, with the supply switched on at once, the divider's TSPC nodes move faster than such
a step can follow, and the step control collapses. Measured on band 2 at tt, -40 C: a largest step
of 7.4 ps fails, 5 ps and less runs.

**Fix.** No step above 5 ps in the ring bench (the loop bench's step is already 5 ps at 4 GHz).

**Later.** A largest step of 4.5 to 6 ps still stopped transients on the loads' edges at ff, -40 C;
the bench now holds every step at 2 ps or less (ring-load-edge-step.md).

**Run.** A development run of 2026-12-18, before 23:25 UTC, on the working tree that commit 24414ef took (the fix with this note), schematic.
