# run.tcl missed the bench's result line

- Seen: run.tcl reported "no result line" for tb_frac_residue although the bench printed
  "38 passed, 0 failed".
- Cause: vvp prints "$finish called at ..." after the bench's last line, and the runner
  looked for the result only at the end of the output.
- Fix: the runner takes the last line of the form "P passed, F failed" anywhere in a step's
  output; a step without one still counts as a failure.

**Run.** A development run of 2026-12-18, before 21:57 UTC, on the working tree that commit ca7311c took (the fix with this note), logic.
