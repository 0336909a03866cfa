# The trim's dither phase wrapped after a slip (the running sum in frac_acc)

- Seen: in the logic bench at 22+1/64 (second-order dither) a cold start begun before the loop
  had pulled in after band search and SETTLE ended in DP_FAIL, where the model trims (the failure
  note "The LMS trim in the logic bench", its fix: the offset -0.56 of a period at the first slip,
  -1.29 by comparison 40000, a sixth of the comparisons reading tau 4 periods off).
- Cause: the trim handed frac_acc the increments of its phase (dth), one a reference period
  through a plain register at phi0's rising edge, and frac_acc kept their running sum as the phase
  inside the residue. A reference period with no phi0 edge (a slip) or with two took an increment
  not at all or twice, so the sum left the trim's phase by a lasting offset, cleared only by reset;
  the second-order phase fills the sum's 18 bits (+-2 periods), so with any offset the sum wrapped
  by 4 periods on part of the comparisons.
- Fix: the trim hands frac_acc the phase itself (its register phase, 18 bits); frac_acc adds the
  difference between the phase it takes at an edge and the one it took at the edge before, and
  hands back the one it took (rtl/frac_acc.sv, rtl/dac_trim.sv, rtl/deltatile_ctrl.sv's phase_d).
  A missed step is added with the next one, a second edge adds 0, a torn word is taken back at the
  next edge: each heals at the next edge, and the phase beside each residue is one the trim gave.
  quiet now waits one edge after the phase is back at 0 (ph_was0), so that, as before, frac_acc
  has added the phase's last step when the sequencer leaves RESET. The model's twin follows
  (model/dac_trim.py phase(), model/pll.py's accumulator), every figure of it the same (the
  differences sum to the phase, as the increments did: simulate and the lockstep at 16+1/64 and
  22+1/64, 24000 comparisons, the same arrays to the bit before and after, 11:22 UTC).
- Runs (2026-12-22, the logic of this change, the machine shared): tests/rtl/tb_phase_slip.sv
  (four missed edges, three doubled, one torn word, at N = 22 and 16; through
  tests/test_dac_trim.py): 0 comparisons off the trim's phase; the same bench on a copy of rtl/
  with tests/faults/trim_phase_running_sum.patch (the running sum, a deliberate test bug), N = 16:
  1005 edges off the trim's phase from the first missed one on, 257 residues paired wrongly once
  the sum wrapped after the torn word. The logic bench's case trim_slip (22+1/64, DAC gain
  x1.2, the cold start begun before pull-in, four kicks of vctrl in it; `tclsh benches/logic.tcl
  --jobs 2`, a development run of 2026-12-22 11:26 to 11:28 UTC on commit a2e3e2d, logic): 113 slips and 112 double edges, 0 of
  1048576 comparisons paired wrongly, the word +0.30 % from exact; the logic as it was on the same
  case (a scratch copy, 11:19 UTC): 1045637 paired wrongly, the word +11.20 %.
  The flow on this logic (a scratch copy of flow/run.tcl with two threads, not the bench's four;
  11:28 to 11:46 UTC): no route violation, setup and hold slack +29.21 and +61.69 ps at the slow
  Liberty corner, +205.65 and +16.96 ps at the fast one, 8086 cells.
