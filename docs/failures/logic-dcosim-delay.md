# k one reference cycle late in the d_cosim smoke run

- Seen: under ngspice, k and ratio changed about 1.03 ns after the clk_ref and clk_div edges
  instead of about 20 ps; sampled 1 ns after the falling clk_ref edge, k still held the
  previous residue, so every k sample of cosim_check.tcl was one update behind.
- Cause: the d_cosim code model has its own `delay` parameter (output delay), 1 ns by
  default (minimum 1 ps), added on top of the 20 ps in loop_cosim.
- Fix: `.model dut d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=1p`. Any deck
  that runs loop_cosim must set it.

**Run.** A development run of 2026-12-18, before 21:57 UTC, on the working tree that commit ca7311c took (the fix with this note), logic.
