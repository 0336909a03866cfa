# mmd: charge sharing in the 2/3 cell's first stage flipped its output

- What broke: at 4 GHz, tt, every even ratio came out wrong in alternate cycles (8, 4, 8, 4 for
  ratio 8; 16, 12, 16, 12 for ratio 16); odd ratios were right.
- Cause: in div23's FA first stage the series pull-down was drawn fa_x - nmos(m) - nmos(pl) - vss.
  The node between the two stayed charged high while m was low; when m rose just after the
  sampling edge (with pl = 0), it shared that charge into fa_x, which rose to 0.24 V during the
  clk-high phase. That was enough to discharge the precharged fa_y within the phase, so o rose a
  clk period early and cell 2 divided by 2 when it should not have toggled.
- Fix: the stack is ordered fa_x - nmos(pl) - nmos(m) - vss (and the same in mmd_last), so the
  middle node is grounded whenever m is high. All 24 ratios then divide correctly.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
