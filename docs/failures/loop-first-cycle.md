# Loop: the first divider cycle after reset, and a lock offset measured on another start

**What broke.** A reference phase step on the transistor loop at tt, started "at the lock point",
showed the output phase still moving by 2.4 ps a period before the step and climbing to 46 ps
for a 20 ps step. The phase error at the PFD (t_ref - t_phi0 less k Tv / 16) read 526 ps at the
first comparison, 553 ps at the second, and then crept back to its settled 516 ps over some
150 ns.

**Cause.** Two of them.

- The first divider cycle after reset is N VCO periods long (the divider's ratio from reset),
  while the accumulator's own sequence, and so its split k, starts with the next cycle. At
  channel N+F the second comparison therefore comes F VCO periods later against its divider edge
  than the first (0.125 x 248 ps = 31 ps at 16+1/8), and from the second on the sequence is
  consistent. A start placed at the lock point for the first comparison is 31 ps off it for the
  rest: a phase step the loop then pulls in through its slow tail. The loop bench's runs so far
  had pulled in their asked phase error plus these 31 ps.
- The lock offset of the loop bench (0.437 ns, a typical-corner constant) had been read off loop
  runs whose first divider edge came from a probe in which the pump drained the filter from the
  retimer's start-up edges for 8 ns (the probe's reference came after its end), so that edge came
  about 80 ps late against the loop run's; the two errors partly cancelled at tt.

**Fix.** The lock point is measured at the bench's own corner, on the deck itself with the pump
held (benches/lib/loopdeck.tcl, lock_probe: the charge per comparison against t_ref - t_phi0 and
k, its zero for k = 0: 523 ps at tt, 554 ps at ss, 489 ps at ff, where the old constant was
437 ps), and the probe's own run gives the first and second divider edges. loopdeck::ref_edges
places the first counted reference edge PHASE0 after its own lock point and the edges from the
second on, one period apart, PHASE0 after the second's: the reference's first period is F VCO
periods short, and every early comparison sees the same phase error. The loop bench starts so
with 55 ps, the phase step with 0 (at lock). A 20 ps reference step at tt from a start at lock
(the first version of this start, the second comparison at lock) sent the output phase to 20 ps
in about 100 ns and 21 ps at the end of 144 ns.

**Run.** A development run of 2026-12-19, before 07:35 UTC, on the working tree that commit eebc49e took (the fix with this note), schematic.
