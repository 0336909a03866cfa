# ngspice logs for deck::first_error (benches/lib/deck.tcl), read by tests/test_die.tcl

- `op_singular_completed.log`: the log of the die deck of seed 8 at tt (benches/model/die.tcl,
  narrow bisection, source stepping with gminsteps=0) from the model bench at tt of 2026-12-20,
  written 10:33 UTC, schematic, ngspice-45: a 'Warning: singular matrix' inside the operating
  point's source stepping, then 'Note: Source stepping completed', the transient and its
  measurements. Not an error.
- `op_singular_cut.log`: the same log with its 'Note: Source stepping completed' line taken out
  (made for the test): the warning is no longer followed by a completed stepping. An error.
- `op_singular_failed.sp` and `op_singular_failed.log`: two voltage sources in parallel, a
  singular matrix that no stepping clears; the log of `ngspice -b op_singular_failed.sp`
  (ngspice-45, 2026-12-20 13:29 UTC): every stepping fails, ngspice exits 0. An error.
