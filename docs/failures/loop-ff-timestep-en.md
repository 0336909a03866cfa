# Loop and step benches at ff: 'Timestep too small' as the bb replica's en fell

**Symptom.** At ff the loop bench's transient stopped on "Timestep too small" at 28.3 ns (CI1, the
record of runs; commit 9facea8; and a development run of 2026-12-19 11:30 UTC on commit faf3931:
time = 2.83132e-08, timestep = 6.2e-24), so lock_all and ref_spur had no figure at ff; the step
bench's transient stopped the same way at 12.4 ns.

**Reading the failing step.** A copy of the deck with `set ngdebug` logged "non-convergence, node
ref is nan": the Newton iterate was NaN in every node, and ngspice started each smaller step from
it. The last accepted steps: phi0 crossing vdd/2 at 28.2935 ns, then 4.2 to 4.7 ps steps while the
PFD's q0 rose, en fell and dn0 rose; the failing step began with en at mid-rail, about 20 ps after
phi0. With the Sparse solver it stopped at the first phi0 edge (4.494 ns).

**Finding the node.** The PFD/DAC alone at ff (bias from ideal sources, cp held, the loop's solver
options and 4.96 ps largest step; a diagnostic deck) stopped within four comparisons in each of
three seeds, always 37.4 ps after phi0, en falling. A largest step of 4.5 ps or less ran 25 of 25;
0.3 fF on q0, q0b, en, er or es ran; 0.3 fF on any other node of the cell did not; 0.1 fF on q0 ran
(0.05 stopped); 0.05 to 0.2 fF on en ran 100 of 100 (0.02 stopped); 0.08 fF on en (0.1 fF x cfac at
ff) 60 of 60 in each of 3 seeds. A tighter chgtol, itl4 100, a larger gmin or the default reltol
did not help, and tolerances are not the bench's to move.

**Cause.** en, the bb replica's NAND output, carried only its wire load (0.15 fF) and three small
junctions, while its driver's gate-drain capacitance coupled it to q0 and the starved stage's
gates to es and er: at ff en fell rail to rail within about one largest step, and that step's
Newton iteration diverged to NaN. A twentieth of a femtofarad on en takes it away; the same on its
neighbours does not.

**Fix.** The pfd cell gives en 0.1 fF x cfac to vss (Cen), twice the least that ran. In the
diagnostic deck at 2 ps the delay from phi0 to en's fall went from 18.96 to 19.51 ps and to the
replica's nae from 530.71 to 531.11 ps: bb's decision point moves by about 0.4 ps. The reset path,
Tup and the lock points are untouched.

**Run.** A development run of 2026-12-19 12:27 UTC on commit 929d6e7's tree with C1's start of
docs/failures/loop-filter-start-c1.md, schematic: the loop bench at ff ran its whole 406.96 ns with
no error line (105243 time points, 12013 rejected, 1108.3 s of one core); the phase step at ff its
whole 172.95 ns, past 12.4 ns (451.4 s). Then the loop bench at every corner on commit 92022c5
(docs/failures/loop-filter-start-c1.md).
