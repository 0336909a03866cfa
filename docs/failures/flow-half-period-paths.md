# The logic's first placement: setup slack -1348 ps at the slow Liberty corner

**What failed.** The first trial of the stock flow (flow/config.mk and flow/deltatile_ctrl.sdc as
committed with the flow, on the logic before the change below; 2026-12-19, about 23:47 UTC) was
timed after global placement with estimated parasitics at the slow Liberty corner (the asap7
platform's SS set, 0.63 V, 100 C): worst setup slack -1348 ps, worst hold slack -14 ps. The post-
tree repair could not close it (-1135 ps after 210 iterations). Three groups of endpoints failed,
each a datapath that had only part of a reference period:

- bb (the pfd's sample, settled 150 ps after the rising edge) into the trim's update of its gain
  word (u_trim.a, u_trim.gain: the counts, the correlation, a 10 x 17 bit product, the step, its
  limits and the clamp), captured on the falling edge: -1299 ps. The chain takes 3.1 ns at that
  corner; it had 1.85 ns.
- The register block (rising edge) into the residue modulator's product and the rotation of k
  (u_dem.k, falling edge): -684 ps, half a period again.
- The trim's calibration-fraction select (falling edge) into the accumulator's 16-bit sum and the
  ratio on phi0's rising edge (u_acc.acc, u_acc.ratio): -337 ps; phi0 comes 0.5 to 0.9 ns ahead of
  the reference edge in lock, so that crossing had 1.1 to 1.5 ns.

**Cause.** The logic was written for behaviour at the reference rate, with every datapath read
straight across the two edges of clk_ref and across the two clocks. At 250 MHz that looked like
plenty; at the slow corner a product and a 31-bit sum alone take most of a period.

**Fix.** Each crossing now goes through a register at its receiving edge, so that every long
datapath has a whole period (rtl/deltatile_ctrl.sv's header, rtl/dac_trim.sv):
- n and the accumulator's fraction are taken on phi0's rising edge before frac_acc adds them;
- the residue and its shape correction are taken on the falling edge straight from the
  accumulator (frac_acc's residue delay one less, so residue_mod and the trim see the same residue
  for the same comparison), and so is the gain word;
- bb and its residue pass one register more inside the trim before they are counted (the pairing
  is the same; each block starts one comparison later; model/dac_trim.py, the same algorithm in
  Python, takes the same two delays).

After it the same placement timed +452 ps (setup) and +24 ps (hold) at the slow corner, ideal
clocks, before the tree (a trial run of the flow to placement, 2026-12-19 23:54 UTC). The logic's own tests
(tests/rtl/run.tcl: 69 passed, 0 failed) and the logic bench (L1, the record of runs) ran on the
changed logic; the trial runs were development runs of 2026-12-19 23:47 and 23:54 UTC on the working
tree that commit e47b49d took, flow.
