# pfddac: each step of k took 8 % more than Iu x Tv

- What broke: in the charge bench at tt, moving one unit from phi0 to phi1 lowered the down charge
  by 1.075 fC where Iu x Tv is 0.98 fC (an effective Tv of 270 ps against 250 ps).
- Cause: dn0 and dn1 both fell at the ref edge, so in a unit with k = 1 the node between its
  phi0 switch and its phi1 switch was left isolated, still charged to cp, while in a unit with
  k = 0 it was drained through the k switch. Only k = 0 units drew C_mid x cp again from cp at
  the next comparison: 0.09 fC per unit, and it moves with cp.
- Fix: dn1 = q1, which falls at the reset, not at ref. dn0 still ends every down pulse at ref,
  and the phi1 switch stays closed long enough for the source to drain the node in every unit.
  The step became 1.015 fC (Tv 259 ps; the 3.6 % left is not yet explained).

**Run.** A development run of 2026-12-18, before 22:33 UTC, on the working tree that commit f22aad0 took (the fix with this note), schematic.
