# vco: the binary bank's top step outgrows a band at the slow corner

- What broke: with a 16 fF bank unit and stronger starving floors (band span about 1.57 to 1),
  the band 6 to band 7 step at ss (cfac 1.2) was 1 + 1.2 Cu/Cfixed, about 1.59, larger than the
  span: a gap between bands 6 and 7 in the estimate from the measured end points.
- Cause: in a binary bank the frequency step between adjacent codes grows toward the top code,
  where the unit capacitor meets only the fixed load; the capacitor spread makes it worst at ss,
  while the range limit (band 0 at vc_lo) is worst at ff, where the same spread shrinks the bank.
- Fix: the floors were weakened (NMOS 18, PMOS 23 fins against 25-fin control devices) so a band
  spans 1.7 to 1.8 to 1, and the unit set to 15 fF. Ring bench: overlap at least 32 % (ss, -40 C,
  bands 6 and 7), band 0 at vc_lo at most 2.52 GHz (ff, -40 C).

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
