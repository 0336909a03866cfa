# Loop bench: where C1 starts

**What was seen.** At tt the loop bench's lock error stands at 15.9 ppm of the 20 allowed (`signoff
sim signoff/deltatile.toml loop --corner tt --at frac=16.125`, 2026-12-19 09:08 UTC, commit
0e8f9eb), where ss gives 3.0 ppm; the lock plot's phase error still drifts by about 3 ps over the
64-period window, the filter's slow tail.

**A measured lead, not yet a fix.** benches/lib/loopdeck.tcl starts every node of the filter that
holds charge (cp, vctrl and C1's node nz) at the lock's filter voltage, vctrl0 plus the comparisons'
mean dip (0.37 mV at tt). In lock, though, no mean current flows through R1, so nz sits at the mean
of cp, vctrl0, and only cp, vctrl and C2, C3 sit above it between comparisons. The same run with nz
started at vctrl0 and nothing else changed (a scratch copy of the tree, same command and commit,
09:08 UTC) gave 13.9 ppm from a first error of 81.3 ps (against 15.9 ppm from 60.6 ps): 0.37 mV too
much on 800 pF is about 300 fC that the loop must take off C1 through its slow path.

**Done.** benches/lib/loopdeck.tcl starts nz at vctrl0 and cp and vctrl at vctrl_lock (vctrl0 plus
the mean dip); the loop bench prints, beside phase0_ps (the first error against the window's mean),
phase0_lock_ps (the same error against the lock probe's lock point). Runs of the loop bench
(`signoff sim signoff/deltatile.toml loop --corner C --at frac=16.125`, each with its own `--out`,
on scratch copies of this tree; the machine shared with other runs, load 6 to 12), on the
transistors:

| start | corner | asked | phase0_ps | phase0_lock_ps | lock_ppm | ref_spur_dbc | run (UTC), tree |
|---|---|---|---|---|---|---|---|
| nz at vctrl_lock, 36 settling | tt | 56 ps | 60.6 | - | 15.9 | -46.2 | 09:08, 0e8f9eb |
| nz at vctrl_lock, 36 settling | ss | 56 ps | 56.0 | - | 3.0 | -49.3 | 09:08, 0e8f9eb |
| nz at vctrl0, 36 settling | tt | 30 ps | 54.27 | (not printed) | 12.63 | -46.54 | 11:41, faf3931 and this start |
| nz at vctrl0, 36 settling | ss | 30 ps | 46.55 | (not printed) | (18.09, under 50 ps) | -49.47 | 11:41, the same |
| nz at vctrl0, 36 settling | ss | 35 ps | 51.55 | 34.69 | 18.93 | -49.45 | 12:27, 929d6e7 and this start |
| nz at vctrl0, 36 settling | ff | 30 ps | 40.76 | 33.53 | (5.23, under 50 ps) | -41.31 | 12:27, the same |

What they show:

- The start is not the lock the note expected. Against the probe's lock point the first error is the
  asked one within 4 ps (phase0_lock_ps at ss and ff), but the window's mean stands off that lock
  point by about 24 ps at tt (against the asked 30 ps), 17 ps at ss and 7 ps at ff: the phase error
  is still moving through the window, the loop still charging C1 through R1. With nz at vctrl_lock
  the same offset was 5 ps at tt and about 0 at ss. So in the loop C1 ends near vctrl0 plus the dip
  at ss, somewhat above it at tt and nearer vctrl0 at ff, by these offsets; why the VCO needs a mean
  control voltage above vctrl0 at tt and ss is not found.
- At ss the window's lock error is the slow tail of that charge (R1 C1 = 1.1 us at ss): 47 ppm for a
  window after 18 settling periods, 18.9 ppm after 36, falling by about 0.9 ppm a period there (the
  windows of the 12:27 run read again with earlier ends, a scratch script, not a bench); from nz at
  vctrl_lock it was 3.0 ppm. At tt it crosses zero near 22 settling periods and reaches 12.6 ppm at
  36. From nz at vctrl0 the asked start moves phase0_ps by as much, ss by exactly the 5 ps asked.
- No one asked start puts phase0_ps between 50 and 60 ps at all three corners: the window's offsets
  spread by 17 ps. Asking 43 ps puts ff near 54 ps, ss near 60 and tt near 67 ps.

So the run now lasts 40 settling periods (for ss's tail) and asks 43 ps (for ff's 50 ps):
benches/loop.tcl. Its runs on commit 92022c5, the three corners in parallel from 12:52 UTC
(`signoff sim signoff/deltatile.toml loop --corner C --at frac=16.125 --out ...` on a copy of that
commit; load about 6 on 8 cores), transistors, 423 ns, 527 transistors, each with no error line:

| corner | phase0_ps | phase0_lock_ps | lock_ppm | ref_spur_dbc | frac_sideband_dbc | locked, cal_failed | cpu_s (presets) |
|---|---|---|---|---|---|---|---|
| tt | 67.38 | 45.81 | 13.7369 | -46.5215 | -52.8471 | 0, 0 | 1108.6 (131.6) |
| ss | 59.42 | 42.61 | 17.6526 | -49.4492 | -55.2349 | 0, 0 | 1024.3 (127.6) |
| ff | 54.63 | 46.53 | 4.04468 | -41.3470 | -46.9616 | 0, 0 | 1177.4 (166.7) |

Against the window's mean every corner starts at 50 ps or more; against the probe's lock point
every corner starts at 43 to 47 ps.

**Not fixed.** What sets C1's voltage in lock at each corner; whether phase0 should be judged
against the probe's lock point (phase0_lock_ps) rather than the window's mean while the tail still
moves that mean (the specification's "phase error at the PFD" against a lock the window has not
reached).
