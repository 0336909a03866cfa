# Loop bench: where C1 starts

**Symptom.** At tt the loop bench's lock error stood at 15.9 ppm of the 20 allowed (a development
run of 2026-12-19 09:08 UTC on commit 0e8f9eb, schematic), where ss gave 3.0 ppm; the phase error
still drifted by about 3 ps over the 64-period window, the filter's slow tail.

**Cause.** benches/lib/loopdeck.tcl started every node of the filter that holds charge (cp, vctrl
and C1's node nz) at vctrl0 plus the comparisons' mean dip (0.37 mV at tt). In lock no mean
current flows through R1, so nz sits at the mean of cp, vctrl0, and only cp, vctrl and C2, C3 sit
above it between comparisons: 0.37 mV too much on 800 pF is about 300 fC that the loop must take
off C1 through its slow path. The same run with nz at vctrl0 gave 13.9 ppm from a first error of
81.3 ps (against 15.9 ppm from 60.6 ps).

**Fix.** nz starts at vctrl0, cp and vctrl at vctrl_lock (vctrl0 plus the mean dip); the bench
prints phase0_lock_ps (the first error against the lock probe's lock point) beside phase0_ps
(against the window's mean). Runs from that start (development runs of 2026-12-19 11:41 and 12:27
UTC on the trees of commits faf3931 and 929d6e7 with this start, schematic, load 6 to 12): against
the probe's lock point the first error is the asked one within 4 ps, but the window's mean stands
off it by about 24 ps at tt, 17 at ss and 7 at ff: the loop is still charging C1 through R1. At ss
the window's error is that charge's slow tail (R1 C1 = 1.1 us at ss): 47 ppm after 18 settling
periods, 18.9 after 36, falling some 0.9 ppm a period; at tt it crosses zero near 22 periods and
reaches 12.6 ppm at 36. No one asked start puts phase0_ps between 50 and 60 ps at every corner
(the offsets spread by 17 ps): asking 43 ps puts ff near 54, ss near 60, tt near 67 ps. So the run
lasts 40 settling periods (for ss's tail) and asks 43 ps (for ff's 50 ps): benches/loop.tcl.

**Run.** A development run of 2026-12-19 12:52 UTC on commit 92022c5, schematic (`signoff sim
signoff/deltatile.toml loop --corner C --at frac=16.125`, the three corners at once, 423 ns, 527
transistors, no error line): phase0_ps 67.38, 59.42, 54.63 and phase0_lock_ps 45.81, 42.61, 46.53
at tt, ss, ff; lock_ppm 13.7369, 17.6526, 4.04468; ref_spur -46.5215, -49.4492, -41.3470 dBc;
frac_sideband -52.8471, -55.2349, -46.9616 dBc; cpu_s 1108.6, 1024.3, 1177.4. Not found: what sets
C1's voltage in lock at each corner, and whether phase0 should be judged against the probe's lock
point while the tail still moves the window's mean.
