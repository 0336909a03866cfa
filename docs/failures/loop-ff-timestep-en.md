# Loop and step benches at ff: 'Timestep too small' as the bb replica's en fell

**What broke.** At ff the loop bench's transient stopped on "Timestep too small" at 28.3 ns
(`signoff sim signoff/deltatile.toml loop --corner ff --at frac=16.125`, in CI's run of 2026-12-19
09:31 UTC on commit 9facea8, in a run of 08:45 UTC, and again here at 11:30 UTC on commit faf3931:
time = 2.83132e-08, timestep = 6.2e-24), so lock_all and ref_spur had no figure at ff; the step
bench's transient (loopdeck::phase_step) stopped the same way at 12.4 ns.

**Reading the failing step.** A scratch copy of the failing deck (build/, the same text, `set
ngdebug`) stopped at the same time, and the log says why: "non-convergence, node ref is nan", ten
times. The Newton iterate is NaN in every node (ref is only the first of the matrix); ngspice starts
each smaller step from that iterate, so every step down to 6.2e-24 s fails. The same deck with every
vector saved shows the last accepted steps: 28.2935 ns, phi0 crossing vdd/2 (the 7th comparison's
divider edge); then steps of 2.6 to 2.1 ps after that breakpoint and 4.2, 4.6 and 4.7 ps while the
PFD's q0 rose (0.26 V, then 0.59 V), en fell (0.75 V, then 0.40 V), dn0 rose and the divider's
second stage switched on the same VCO edge. The step that failed started with en at mid-rail, about
20 ps after phi0. The six earlier phi0 edges had a like sequence of steps (3.1 to 4.5 ps while q0 rose) and passed. The state
was nothing a running loop does not have: the filter, the bias and the codes as at every comparison
(the units whose k had just turned to 1 held their inner node mid at -0.09 to -0.15 V, kicked there
by kb and kept by the low leakage at -40 C, as at the earlier comparisons). The same deck with the
Sparse solver stopped at the first phi0 edge (4.494 ns), again about 20 ps after it with q0 at 0.6 V
and en at 0.38 V falling.

**Finding the node.** The PFD/DAC alone reproduces it in seconds: pfddac at ff with its bias
voltages from ideal sources (the loop's operating point), cp held, ref, phi0 and phi1 through the
drv buffer leaf from 20 ps sources with a few ps of seeded jitter, and the loop's solver options and
largest step (4.96 ps): it stopped within the first four comparisons in each of three seeds, always
37.4 ps after the phi0 source's edge, en falling. (A diagnostic deck under build/, not a bench.) In
that deck:

| change (diagnostic) | comparisons run |
|---|---|
| none, largest step 4.96 ps | stopped at the 1st to 4th (3 seeds) |
| largest step 2, 3, 3.5, 4 or 4.5 ps | 25 of 25 |
| 0.3 fF on q0, q0b, en, er or es | 25 of 25 |
| 0.3 fF on q1, q1b, up, upn, fux, f0x, dn0, am, bb, t1, dr, nad or rst | stopped at the 1st to 4th |
| 0.1 fF on q0 | 25 of 25 (0.05 fF: stopped) |
| 0.1 fF on er, es, esa or esc | stopped |
| 0.05, 0.1 or 0.2 fF on en | 100 of 100 (0.02 fF: stopped) |
| 0.08 fF on en (0.1 fF x cfac at ff), 3 seeds | 60 of 60 each |

In the loop deck, a tighter charge tolerance (chgtol 1e-15, more steps at every edge) moved the stop
to 16.39 ns, the 4th phi0 edge; a Newton limit of 100 (itl4), a larger gmin and the default reltol
stopped the Sparse deck at the same 4.49 ns. None of these is a fix (tolerances and steps are not
the bench's to move), and none helped.

**Cause.** en, the output of the bb replica's NAND (q0 and a tied-high input), carries only its wire
load (0.15 fF) and the junctions of three small devices to ground, while its driver's gate-drain
capacitance couples it to q0 and the starved stage's gates couple it to es and er. At ff, where q0
and en switch fastest, en falls from rail to rail within about one largest step, and the Newton
iteration of that step diverged to NaN. The node alone decides it: a twentieth of a femtofarad on en
takes it away, the same on its neighbours does not, and no other node of the cell matters. The reset
path's NAND (node dn, the same gate, its inputs up and q1) stopped no run here and was left as it
is.

**Fix.** The pfd cell gives en 0.1 fF x cfac to vss (Cen), twice the least that ran in the
diagnostic deck. In that deck at ff with a largest step of 2 ps (where both cells run), the mean
delay from phi0 to en's fall went from 18.96 to 19.51 ps and to the replica's output nae from 530.71
to 531.11 ps: bb's decision point moves by about 0.4 ps, against the 20 ps steps it is measured in.
The reset path, Tup and the lock points are untouched.

**Checked** (transistors; the machine shared with other runs):

- The loop bench at ff on the fixed cell (`signoff sim signoff/deltatile.toml loop --corner ff --at
  frac=16.125 --out ...`, 2026-12-19 12:27 UTC, a scratch copy of commit 929d6e7 with C1's start of
  docs/failures/loop-filter-start-c1.md and 30 ps asked): the transient ran its whole 406.96 ns with
  no error line (105243 time points, 12013 rejected, 1108.3 s of one core).
- The phase step at ff (loopdeck::phase_step with its defaults, the preset run for ff, from a
  scratch script with the same header and netlist, started 12:27 UTC): the transient ran its whole
  172.95 ns, past the 12.4 ns where it had stopped (44692 time points, 5054 rejected, 451.4 s). Its
  output phase read 30.0 ps at the end for the 20 ps step: the start's drift (docs/failures/model-
  step-start-drift.md), not judged here.
- The loop bench at tt, ss and ff on commit 92022c5: docs/failures/loop-filter-start-c1.md.
