# pfd: bb decided at or before the lock point of k = 0

- What broke: bb's decision point sat at or before the lock point of k = 0 (L0): between 540 and
  560 ps against L0 = 546.9 ps at tt, 520 and 560 against 567.6 ps at ss, 440 and 480 against
  494.9 ps at ff (the model bench's charge deck, 2026-12-19 06:28 to 06:52 UTC). In lock t_ref -
  t_phi0 spans L0 to L0 + Tv, so bb hardly toggled there: the logic's DAC-gain trim ended in its
  decision-point failure at every corner and kept the register's gain word, and the fractional
  spur at 16+1/64 stood at -23 to -29 dBc in the model against the specification's -35 dBc.
- Cause: the replica (one 2-fin starved pmos onto 1.2 fF x cfac, against 1.1 fF in the reset path)
  was drawn to land on L0, and it tracked the reset delay's own spread over the corners (Tup 444
  ps at ff, 508 ps at tt) more than L0's: at ff it decided 52 ps early (the pfddac charge bench,
  icode 7).
- Fix: the replica's starved source is four 1-fin instances of the reset path's mirror device (80
  nm, gate on vbd), two stacks of two in parallel, onto 0.6 fF x cfac. At about half the reset
  path's current the wire and gate loads on er, which do not scale with cfac, take a larger share
  of the charge, and the decision point spreads less over the corners. The model bench's charge
  deck (cp at mid-window, the channel's icode; a development run of 2026-12-19 08:38 to 08:47 UTC
on the working tree that commit d260226 took, schematic): decision
  point against L0 +41 ps at tt, +23 ps at ss, +55 ps at ff (each within 10 ps, half the sweep's
  step). Four instances average the offsets of one (a single weak-inversion instance spreads by
  about a third in current under 15 mV); the gate and drain area on vbd stays that of one 2-fin
  device. On the same deck at tt, the earlier replica against this one: Tup 508.4 and 507.2 ps, L0
  548.5 and 549.4 ps, DAC gain 1.032 and 1.025, bb's decision point 550 and 590 ps.
- Tried: four 2-fin devices in parallel onto 6.4 fF x cfac: the decision point moved 80 ps later
  at tt (from between 540 and 560 ps to between 620 and 640 ps, the pfddac charge bench's deck),
  but the replica's switching then moved Tup by 4.5 ps and L0 by 4 ps, most likely through vbd,
  which the reset delay shares: rejected, the charge path must not move with bb.
- Left: the replica still moves the charge path a little, most likely through vbd (Tup by 1.1 ps,
  L0 by 0.9 ps, the DAC gain by 0.7 % at tt, above). The model bench's bb sweep ends at 600 ps
  (440 to 600 ps in 40 ps steps) and the decision point now sits between 580 and 600 ps at tt and
  ss: it reads as 580 ps there, and a decision point past 600 ps would fail that bench. The
  decision point was measured at the channel's icode with cp at mid-window only, not over the
  control window or under mismatch.
- Since (2026-12-20): the model bench reads the decision point by a bisection to a bracket of 10
  ps in its die table (benches/model/die.tcl), each die against its own L0. Under mismatch it lies
  far outside the lock range on most dies (at tt from 168 ps before to 689 ps after L0), because L0
  moves with the up source and the replica does not: docs/failures/pfd-die-mismatch.md.
