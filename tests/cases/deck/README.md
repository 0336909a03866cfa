# Excerpts of ngspice's messages for deck::first_error (benches/lib/deck.tcl), read by tests/test_die.tcl

- `op_singular_completed.txt`: lines 21 to 30 of the log of the die deck of seed 8 at tt
  (benches/model/die.tcl, narrow bisection, source stepping with gminsteps=0) from the model
  bench at tt of 2026-12-20, written 10:33 UTC, schematic, ngspice-45: a 'Warning: singular
  matrix' inside the operating point's source stepping, then 'Note: Source stepping completed'
  and the transient's start. Not an error. The test takes its completion note out to make the
  case of a warning that no completed stepping follows (an error).
- `op_singular_failed.sp` and `op_singular_failed.txt`: two voltage sources in parallel, a
  singular matrix that no stepping clears; lines 1 to 26 of the log of `ngspice -b
  op_singular_failed.sp` (ngspice-45, 2026-12-20 13:29 UTC): every stepping fails (ngspice still
  exits 0). An error.
