# pfddac: the phi0 path of a unit switched late

- What broke: in the first unit, a k = 0 unit was switched by its own gate (a pmos passing dn0
  when k = 0, two nmos pull-downs by k and by dn0b) and a k = 1 unit directly by dn1. The k = 0
  switch turned on 56 ps after dn0, so each unit moved from phi0 to phi1 took away Iu x (Tv - 56 ps)
  rather than Iu x Tv: a 20 % DAC gain error at 4 GHz that would move over the corners.
- Cause: the pull-down on dn0b held the gate low until dn0b had fallen, one heavily loaded
  inverter after dn0 rose, and fought the 1-fin pass device meanwhile.
- Fix: the unit is three switches, dn0 in series with (dn1 in parallel with kb): it conducts when
  dn0 and (dn1 or not k). Its edges are then the global dn0 and dn1 edges, made by two equal NOR
  gates with equal loads, and k only selects a path that is static during the comparison.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
