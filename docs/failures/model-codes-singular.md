# Model bench: the codes deck stopped on a singular matrix

**What broke.** The model bench's codes deck (the pump's currents at every icode: the bias,
sixteen dac_unit and the up source, an `alter` of the code bits and an `op` for each of the 16
codes, one ngspice run) stopped on "singular matrix" at tt, on the resized pump of the unit
spread's note (source degeneration and several instances: docs/failures/pump-mismatch-spread.md,
the rerun of 2026-12-20 13:16 UTC on a development commit that did not land on main). The die
deck, which solves a whole die's operating point, had met and cured the same stop with its
operating-point options (`gminsteps=0`, `noopiter`: source stepping from the start).

**Cause.** An `op` after many `alter`s starts from the previous code's solution; ngspice's own
sequence (a plain Newton try, then gmin stepping, then source stepping) can stop on a matrix that
is the solver's, not the circuit's. Which method solves a code depends on the circuit and the
corner: on the resized pump as it is rebuilt in tests/cases/pump_resized/ (from the note's list,
+9 transistors and +20 resistors; the note holds no netlist) the old deck solved every code at
tt, ss and ff (the stop of 13:16 UTC did not come back), while source stepping alone failed it at
ff with cp at 0.5 V and ngspice's own sequence then solved it.

**Fix.** pump_codes (benches/model/charge.tcl) tries three operating-point methods in turn, each
on the codes still unsolved only: source stepping with the die deck's options, ngspice's own
sequence, then gmin stepping. A code counts only where its own part of the log is clean; a code
that no method solves fails the deck, naming it. On the cells as drawn the first method solves
every code (1.0 to 1.8 s of one core, against 2.5 s before). tests/test_pump_codes.tcl runs the
deck on the resized pump at tt (every code gives a down and an up current) and on a pump that no
method can solve (the deck fails; it does not pass).

**Run.** W8 (the record of runs; commit a2a9dae, which holds the fix), whose model bench ran the codes deck at every corner.
