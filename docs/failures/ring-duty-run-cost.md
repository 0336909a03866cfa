# Ring and duty benches: processor time, and where it went

**Symptom.** CI's processor time, about 16,000 s of one core for the whole check, kept a 2-core
machine past the 120 minutes that CI may take. The ring bench took 220 to 286 s of one core a
corner-temperature point (1476 s over the six) in CI1 (the record of runs; commit 9facea8), and
the duty bench 334 to 380 s a corner, the machine loaded by the other benches.

**Cause.** Both benches are transients of the same ring deck (about 300 transistors) from a uic
start, their cost the simulated time (about 4.5 s of one core a nanosecond at a 1 ps largest step,
3 s at 2 ps). The ring bench ran 8 bands x 4 points, 55.3 ns at tt -40 C, while the rows (f_low,
f_high, the overlap) read each band's two ends only: the two interior points (27.3 ns) gave the
gains at mid-window, the least slope and the tuning plot, which no row reads. The duty bench read
four whole periods a seed after its start-up, where the duty at clk_out repeats from period to
period to 0.003 %.

**Fix.** The ring bench runs the two ends a band (16 transients a point); with RING_POINTS=4 it
runs four points a band and prints the gains and the least slope too, which `make tuning` does at
tt, -40 and 125 C for the tuning plot. The duty bench measures one whole period a seed after the
0.4 ns start-up. Kept: the ring's 0.8 ns start-up skip (its bias still moves the period by up to
1 % there, more than the bench's reading of 0.1 %), the largest steps (2 ps and 1.2 ps in the ring,
docs/failures/ring-load-edge-step.md; 1 ps in the duty bench) and the 30 seeds.

**Run.** Development runs of 2026-12-19 12:05 (before, a copy of commit 7e87712) and 12:10 UTC
(after, commit cb3aa57), schematic, two runs at once: the ring at tt -40 C, 4 points a band 167.5 s,
the ends alone 86.7 s, the same f_low 1.6135 and f_high 11.611 GHz and overlap 57.07 % (the same
transients, to the last digit of ring_curves.csv); the duty at tt 236.7 s and 145.4 s, duty_low
47.886 and 47.888 %, duty_high 52.323 and 52.321 %, mean 50.104, sigma 0.739 % both (the seeds
moved by 0.006 points at most). At tt the two came down from 404 to 232 s of one core; over CI's
six ring points and three duty corners from about 1476 + 1070 s to about 770 + 660 s. T1 (the
record of runs; commit 60f0fc7): `make tuning`, tt 125 C f_low 1.4546, f_high 9.2841 GHz, overlap
56.12 %, the least slope 1.899 and 2.531 GHz/V, 156.4 and 162.0 s of one core.
