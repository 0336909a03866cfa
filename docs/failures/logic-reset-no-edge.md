# Reset test read x on every register output

- Seen: the Icarus reset test of tb_frac_residue counted 64 unknown output bits
  (frac_acc, residue_mod and loop_cosim) 300 ps after time 0, with rst_n low.
- Cause: the bench declared `rst_n = 1'b0`. A variable that starts at 0 makes no falling
  edge, so `always_ff @(... or negedge rst_n)` never ran and the registers stayed x.
- Fix: the bench starts rst_n at x and drives it to 0 at 100 ps, a real falling edge, before
  any clock edge. In the d_cosim smoke run the first value that the bridge gives rst_n is
  such an edge (x to 0): the outputs read ratio = N, k = 0 from 28 ps on.

**Run.** A development run of 2026-12-18, before 21:57 UTC, on the working tree that commit ca7311c took (the fix with this note), logic.
