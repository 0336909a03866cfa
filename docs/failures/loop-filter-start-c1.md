# Loop bench: where C1 starts

**What was seen.** At tt the loop bench's lock error stands at 15.9 ppm of the 20 allowed
(`signoff sim signoff/deltatile.toml loop --corner tt --at frac=16.125`, 2026-12-19 09:08 UTC,
commit 0e8f9eb), where ss gives 3.0 ppm; the lock plot's phase error still drifts by about 3 ps
over the 64-period window, the filter's slow tail.

**A measured lead, not yet a fix.** benches/lib/loopdeck.tcl starts every node of the filter that
holds charge (cp, vctrl and C1's node nz) at the lock's filter voltage, vctrl0 plus the
comparisons' mean dip (0.37 mV at tt). In lock, though, no mean current flows through R1, so nz sits
at the mean of cp, vctrl0, and only cp, vctrl and C2, C3 sit above it between comparisons. The same
run with nz started at vctrl0 and nothing else changed (a scratch copy of the tree, same command and
commit, 09:08 UTC) gave 13.9 ppm from a first error of 81.3 ps (against 15.9 ppm from 60.6 ps):
0.37 mV too much on 800 pF is about 300 fC that the loop must take off C1 through its slow path.

**Next.** Start nz at vctrl0 and place the reference from the lock point again so that the first
error stays between 50 and 60 ps, then rerun tt, ss and ff.
