# Icarus "sorry: constant selects in always_* processes"

- Seen: iverilog printed "constant selects in always_* processes are not fully supported"
  for residue_mod, whose saturation read `ip[4:0]` inside always_comb.
- Cause: an Icarus limitation (the process becomes sensitive to the whole vector); the
  result was right, but the message hides real warnings.
- Fix: the saturation is a continuous assignment; always_comb only builds the thermometer
  from q_next.

**Run.** A development run of 2026-12-18, before 21:57 UTC, on the working tree that commit ca7311c took (the fix with this note), logic.
