# pfddac: no operating point at ff, -40 C

- What broke: the transient of pfddac could not start at ff (0.735 V, -40 C): gmin stepping,
  source stepping and the transient operating point all failed ("timestep too small"), at tt
  and ss the same deck ran.
- Cause: in the bb flop (a TSPC stage on ref) the third stage's node t3 has both of its devices
  off while ref is low. With the kit's OSDI FinFETs nothing else ties it: at -40 C the leakage
  is too small to give the node a usable DC conductance, and the matrix is singular.
- Fix: a weak keeper on t3 (the output inverter plus a 60 nm feedback inverter, 2 transistors),
  so the node is held statically through the low half of ref. The operating point is then found
  at every corner. Any stack node that is cut off on both sides in DC is worth the same check.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
