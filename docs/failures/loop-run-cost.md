# Loop bench: the whole-loop run over its budget

**Symptom.** The loop bench's transient of the whole loop (428 transistors, 566.6 ns = 76 settling
and 64 window periods, largest step 4.96 ps, KLU, reltol 2e-3) took 1582 s of one core at tt, 1397
s at ss and 1875 s at ff in a clean-clone CI run of 2026-12-19, presets on top: around or over the
bench's budget of 25 minutes of one core.

**Where the time goes** (ngspice's `rusage everything`, which the bench prints). The run at tt (a
development run of 2026-12-19 06:12 UTC on commit a0ca3d1, schematic): 1788.6 s; 132244 time
points (9528 rejected), 469178 Newton iterations, 3.55 a point; the largest step alone makes 114200
points (86 %); loading the devices (BSIM-CMG through OSDI) is 92 % of the analysis, about 9 us a
transistor an iteration. A 24 ns slice from the lock point, one block at a time replaced by a
stand-in (benches/dev/loop_profile.tcl; processor times swing some 20 % with the load): the whole
deck 60.3 s, 5621 points, 19959 iterations; ring, divider and retimer as stand-ins 38.2 s; no
PFD/DAC 44.2 s; no output buffer 64.0 s with 2 rejected steps (404 whole); the logic held 75.2 s
with 1 rejected. No block forces the step down: every slice takes the same time points within 1 %
and 3.5 iterations a point, and each block's share is its share of the transistors (the PFD/DAC 170
of 428, the divider 123, the logic's drivers 42, the ring 35). The rejected steps (7 %) go when the
output buffer's 25 fF or the logic's events go.

**Cause.** The run's length, not a block: the cost is the simulated time over the largest step,
times 3.5 iterations, times the transistors, and the simulated time was set by the slow tail of
the phase error (the filter's zero, R1 C1 = 386 ns: docs/failures/loop-slow-tail.md) and by 31 ps
that the first divider cycle after reset added to the start (docs/failures/loop-first-cycle.md).

**Fix.** C1 doubled to 800 pF (R1 965 ohm): in the model the window's mean frequency moves by 0.8
ppm after 40 settling periods where 400 pF gave 7.5 ppm, at the same bandwidth (4.8 against 4.9
MHz) and less peaking (0.40 against 0.76 dB). Every early comparison starts the same distance from
lock (loopdeck::ref_edges). The lock probe gives the first divider edges, and the ring decks load
the retimer with 0.5 fF: presets of 106 to 150 s where they took 200. The filter's start:
docs/failures/loop-filter-start-c1.md; with C1's node at vctrl0 the lock error at ss falls with
more settling (from a finished 100-period run read with earlier ends: 33.6 ppm after 26 periods,
20.8 after 34, 18.9 after 36), so the run lasts 40 settling periods (benches/loop.tcl,
settle_periods), some 420 ns. A larger largest step was not kept (docs/failures/loop-largest-step.md).

**Run.** Development runs of 2026-12-19 11:41 and 12:27 UTC on the working trees that became
commits 7e87712 and 0158575, schematic (the loop bench, 100 periods, load 6 to 12): the transient
tt 1085.4 s (95742 points, 7370 rejected, 354751 iterations), 124.0 s of presets, ss 902.4 to 986.1
s, ff 1108.3 s (105243 points, 11 % rejected). CI3 (the record of runs): 1197 to 1429 s a corner.
