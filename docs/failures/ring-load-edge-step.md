# Ring bench: transients stopped on the loads' edges when the largest step grew with the period

**What broke.** The ring bench at ff, -40 C (2026-12-19, 06:07 UTC, on commit a0ca3d1) stopped four
of its 56 transients with 'Timestep too small': band 3 at 0.150 V, band 1 at 0.150, 0.232 and
0.314 V, band 0 at 0.232 V, each at 0.6 to 0.75 ns after the start (one at 3.2 ns). The bench
then ran each again with a smaller largest step, and those runs passed; in the review's CI run
five of the six corner-temperature points did the same. Any ngspice error voids a signoff run,
so a rerun that passes does not mend it.

**Where.** Every stopped run had a largest step of 4.5 to 6 ps: the bench gave each band a
fiftieth of the period of the band above, so the lower bands, the lowest control voltages
first, ran with the longest steps. No run with a largest step of 2 ps or less stopped (band 7 and
the upper points of every band). The node that ngspice names is not the cause: the failing runs
named the band-bit driver's inner node xdb0.mid; with the band bits on 1 ohm to the rails it named
band0, and with them on the rails it named xvco.vbp, at the same instants (0.4230 and 0.7478 ns).
A dump of every node at the last accepted point shows what moved there: in band 3 at 0.150 V the
retimer's phi1 flop and outbuf's second stage (0.34 V and 0.31 V in the last step of 4.5 ps); in
band 1 at 0.150 V the divider's third cell (its internal nodes 0.36 V in one step, from 30 mV
below ground). The stops sit on the first edges of the loads, the retimer's, the divider's and
outbuf's, which switch in about 10 ps, whatever the ring's period; from the uic start those
cells' first edges come within the first nanosecond. The same single transient with a largest
step of 3 ps or 2 ps ran through; one with another printing step (the first step) and 4.5 ps
also ran, which is why the stops moved from run to run: with steps that long, whether Newton
fails on such an edge depends on where the step sequence lands on it.

**Fix.** The largest step is sized for the loads' edges, not for the ring's period: at most 2 ps
at every point from the first run (band 7 starts at 1.2 ps, a fiftieth of a period up to
16 GHz, so no point needs a second run for its step count), and a stopped transient fails the
bench instead of being run again.

**Run.** A development run of 2026-12-19 06:07 UTC on commit a0ca3d1, schematic.
