# Ring and duty benches: processor time, and where it went

**What broke.** CI's processor time, about 16,000 s of one core for the whole check, keeps a
2-core machine past the 120 minutes that CI may take. The ring bench took 220 to 286 s of one
core a corner-temperature point (1476 s over the six) in CI's signoff run, and the duty bench 334
to 380 s a corner, both with the machine loaded by the other benches.

**Where the time went.** Both benches are transients of the same ring deck (the vco and its
loads, about 300 transistors) from a uic start, and their processor time goes with the simulated
time (about 4.5 s of one core a nanosecond at a 1 ps largest step, 3 s at 2 ps; some 0.7 s a run
to start).

- ring: 8 bands x 4 points, one transient each: 55.3 ns in all at tt, -40 C. Each run skips
  0.8 ns of start-up (the ring's bias still moves the period by 0.4 % at 1.2 ns in band 0 at the
  bottom of the window, by 1 % from 0.5 to 1.5 ns in band 7 there), then reads one period. The
  rows (f_low, f_high, the overlap) read each band's two ends only; the two interior points
  (27.3 of the 55.3 ns) gave the gains at mid-window, the least slope and the
  tuning plot, which no row reads.
- duty: 30 seeds, one transient each of 0.4 ns start-up and five periods at 0.9 of 6.0 GHz
  (1.33 ns), to measure four whole periods, plus four runs of the band and control-voltage
  search. The duty at clk_out repeats from period to period to 0.003 % after the start-up (the
  bench's header), so four periods read the same figure as one.

**What was tried, and the figures.** At one corner point each, before (the code of commit
7e87712, run from a copy of that commit) and after (commit cb3aa57), `signoff sim
signoff/deltatile.toml ring --corner tt --at temp=-40` and `signoff sim signoff/deltatile.toml
duty --corner tt`, 2026-12-19, transistors, two runs at once:

| Bench | Run (UTC) | What it runs | Figures | cpu_s |
|---|---|---|---|---|
| ring, tt -40 C | 12:05 | 4 points a band, 32 transients | f_low 1.6135, f_high 11.611 GHz, overlap 57.07 % | 167.5 |
| ring, tt -40 C | 12:10 | 2 points a band (the ends), 16 transients | f_low 1.6135, f_high 11.611 GHz, overlap 57.07 % | 86.7 |
| duty, tt | 12:05 | 4 whole periods a seed (1.33 ns) | duty_low 47.886, duty_high 52.323 %, mean 50.104, sigma 0.739 % | 236.7 |
| duty, tt | 12:10 | 1 whole period a seed (0.77 ns) | duty_low 47.888, duty_high 52.321 %, mean 50.104, sigma 0.739 % | 145.4 |

The ring's ends are the same transients (the same control voltage, length and largest step, each
set by the band above's end) and gave the same frequencies to the last digit of ring_curves.csv.
The duty's seeds moved by 0.006 points at most (mean -0.0002), their frequencies by 0.04 % at
most; the search's control voltage moved by 0.01 mV (0.38084 to 0.38083 V), since its points now
read one period. The seeds' runs took 200.1 s before and 125.2 s after; the search's and the
window's 35.5 and 19.3 s.

**Kept.** A shorter start-up skip would cut more (it is 0.8 ns of each ring run), but the ring's
bias is still settling there: its figures would move by up to 1 %, more than the bench's own
reading (a period read to 0.1 %), so the skip stays. The largest steps stay (2 ps and 1.2 ps in
the ring, docs/failures/ring-load-edge-step.md; 1 ps in the duty bench). The 30 seeds stay (the
row needs at least 30).

**Fix.** The ring bench runs the two ends a band (16 transients a point); with RING_POINTS=4 in
the environment it runs four points a band and prints the gains at mid-window and the least
slope too. `make tuning` runs it so at tt, -40 and 125 C, for the tuning curves' plot
(docs/plots/tuning_tt.png), whose title names its runs: at 12:17 to 12:24 UTC on commit 60f0fc7
(the plot drawn again from the same runs by `make plot-tuning` once its path to the runs' folders
was mended), the same figures as the four-point runs before (tt -40 C as above; tt 125 C f_low
1.4546, f_high 9.2841 GHz, overlap 56.12 %), with the least slope 1.899 and 2.531 GHz/V, and 156.4
and 162.0 s of one core. A RING_POINTS=4 run through signoff on commit cb3aa57 (12:13 UTC, tt
-40 C) printed the same figures, gains and least slope as the run before, in 158.7 s. The duty bench measures one whole period
a seed after the 0.4 ns start-up. At tt the two came down from 404 s to 232 s of one core; over
CI's six ring points and three duty corners, from about 1476 + 1070 s to, in the same proportions,
about 770 + 660 s.
