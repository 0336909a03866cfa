# The logic bench's cold starts in Verilator

- Seen: the four full cold starts of the trim (trim_hi, trim_lo, dp_lo, dp_hi, 1048575 reference
  cycles each) took 1528 of the logic bench's 1726 s of processor time in Icarus
  (`tclsh benches/logic.tcl --jobs 2`, a development run of 2026-12-21 23:51 to 2026-12-22 00:06
  UTC on commit 7cf2d89, logic, the machine shared). Built as they were in Verilator 5.046 (--binary --timing),
  tb_logic.sv and loop_model.sv stopped on three things:
  1. `%+.2f`, `%+.1f` and `%+.0f` in $display and $sformatf: "Unknown $display-like format code"
     (Icarus takes C's sign flag; the standard has none).
  2. INITIALDLY on the model's `clk_div <= #1900 1'b0` and `bb <= #(...) ...`, both in the loop's
     initial block: "This will be executed as a blocking assignment". Blocking, the intra-
     assignment delay stops the loop process for 1900 ps at each divider edge, and bb's update
     then comes after its own time is past.
  3. rst_n starts at 1'bx and falls to 0 at 100 ps. In Icarus x to 0 is the falling edge that
     resets every register; two-state, an x read as 0 makes no edge, and no register would take its
     reset value (the trim's generator would start at 0, not at its seed).
- Found with it, in the bench as it was: trim_hi's and track_hop's count of locked's falls read
  locked_d, which the always block at the reference's rising edge sets, while the counting loop
  wakes at the same edge. Which of the two runs first is the simulator's choice, and Icarus's
  changed from one wait to the next (a scratch copy of tb_logic, case lol: of its two waits of
  8192 cycles, the always block ran first at every edge of one and after it at every edge of the
  other). When the always block runs first, locked_d already holds the edge's value and no fall
  can be counted. The same race is why the result line's count of cycles is one fewer in
  Verilator.
- Fix: a helper sgn(x) prints the sign ("%s%.2f" with sgn(x), x: the same text as C's "%+.2f",
  the sign bit read as C reads it); the model's two nonblocking assignments moved to their own
  always blocks, woken by an event from the loop at the time the loop made them before (the same
  update times and regions in Icarus); the Verilator build reads x as 1 (--x-assign 1), so that
  rst_n's drive to 0 is a falling edge in both; the two loops keep locked's value at the edge
  before themselves (lk_prev). Icarus's output stayed the same to the byte for each of the 13
  cases it runs, the step case (step_sv.txt too) and the reset test (the run below against the
  one above, $finish's line aside: its place in the file moved).
- Run: `tclsh benches/logic.tcl --jobs 2`, a development run of 2026-12-22 00:25 to 00:27 UTC on
  the working tree that commit a4a4145 took, logic: failures 0, listed_misses 3, cases 17, cal_refused 2, reset_unknowns 0, step_diff_pct
  2.950, as before; cpu_s 179.0 and wall_s 91.3 against 1726.3 and 867.0; the Verilator build
  22.9 s of processor time, trim_hi 3.6 s, trim_lo 4.4, dp_lo 4.1, dp_hi 5.4 against 343.1,
  323.9, 427.6 and 433.5 s. All 17 cases in the Verilator build (a scratch run,
  2026-12-22 00:24 to 00:25 UTC) printed Icarus's lines but for the count of cycles; the other 13
  stay in Icarus for their checks of unknown outputs.
