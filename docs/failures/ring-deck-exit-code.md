# Ring bench: a stopped last transient failed the whole bench

**What broke.** At ss, -40 C, the ring bench failed on band 0: "ngspice failed ... child process
exited abnormally".

**Cause.** The deck's transient stopped with 'Timestep too small', which the bench handles by
running that point again; but ngspice, when a deck's transients end so, also reports "no
simulations run" and exits non-zero, and the bench took the exit code for a crash.

**Fix.** A non-zero exit whose log holds the deck's end marker and a stopped transient is left
to the per-point check, which runs the point again with a smaller step; any other failure still
fails the bench.

**Run.** A development run of 2026-12-19, before 03:22 UTC, on the working tree that commit eff13b8 took (the fix with this note), schematic.
