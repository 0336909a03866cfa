# PFD: a reset pulse that can end before q0 has turned (ff)

**What broke.** In the loop bench's lock probe at ff (the whole deck with the pump held, band 1,
icode 7, channel 16+1/8), a comparison whose reference edge came 389 ps after phi0 and 142 ps
after phi1 left the PFD's q0 set after the reset: the down units of phi0 stayed on until the next
reference edge, 4 ns later, and the probe read -87 fC where its neighbours read a few fC. The
comparison before it (459 ps after phi0, 209 ps after phi1) reset cleanly; at icode 5 the same
placement had reset cleanly too.

**Cause** (read from the pfd's nodes in that run, xcore.xpd.xpfd.*): the reset rst is the NOR of
upn and nad, so it ends as soon as the up flop has reset and upn rises. At ff the up flop resets
first: rst stood above 0.5 V for about 15 ps, f0x fell to 0.09 V and came back, and q0 fell only to
0.41 V before its cross-coupled keeper (Nf06 to Nf09) pulled it back to vdd; q1 and up did reset.
The pulse that resets the flops is as long as the fastest flop's own reset, with no margin for the
slowest: a race.

**Fix, at first.** None in the cell: the lock probe kept its comparisons 460 to 620 ps after
phi0 (benches/lib/loopdeck.tcl), where they reset cleanly at every corner.

**Later runs: the race in lock, and under mismatch.** The placement in lock does not protect the
comparison. In a scratch transient of the loop deck at ff from the loop bench's start (2026-12-20,
08:04 to 08:31 UTC, commit 39e4ed7, schematic), the comparison at 185.0 ns, 633 ps after phi0,
left q0 set (it fell to 0.375 V): -49.2 fC in it and -28.1 fC in the next. That one event gives
the loop bench's -29 dBc fractional sideband at ff (docs/failures/loop-ff-frac-sideband.md).
Under the specification's mismatch, with every device of the pump and the pfd drawn, the reset
left q0 set on 6 of 30 dies and q1 set on 1 at tt (a model bench with a die table in development,
09:13 UTC). A first NOR3 version of the repair stopped the ff loop on 'Timestep too small' (the loop
note has the figures).

**Fix (made).** The reset now holds until every flop has cleared: rst = (up or q0 or q1) and
not nad. A NOR3 of q0, q1 and up (node clr; pmos Nz1 to Nz3 in series from vdd in that order,
nmos Nz4 to Nz6 in parallel, 1 fin and 20 nm each) takes upn's place at the gates of Nr1 and Nr3,
and the reset delay's discharge device Nd9 takes clr in place of dn, so that nad, too, stays low
until the last flop has cleared (the pfd cell's text block gives the reasons for the sizes and
the order). Two capacitances keep the transient out of the trap of
docs/failures/loop-ff-timestep-en.md: 0.1 fF x cfac on each of the NOR3's stack nodes za and zb
(a precaution; the cell without them was not run), and 0.1 fF x cfac on dn (Cdn), which is
needed: with Nd9 moved to clr, dn loads only Nd6's gate and its wire, and the cell without Cdn
stopped the loop bench's lock probe at ff on 'Timestep too small' at 9.097 ns, as up rose and dn
fell (scratch copy of the working tree, 2026-12-20 10:11 UTC); the same deck with Cdn, to 9.2 ns,
ran past that edge (10:16 UTC), and the loop bench then ran through (below). Most likely the
stop of the earlier NOR3 try (the loop note: 185.04 ns and 101.04 ns, each as up rose) was the
same node: that try, too, had moved Nd9 to clr and left dn with one gate; not run again.

**Checked** (schematic; scratch copies of the working tree of 2026-12-20 10:03 UTC with the cell;
the machine shared with other runs):

| | ff | tt | ss |
|---|---|---|---|
| rst wide (ps) | 49.9 to 50.3 | 65.8 to 66.3 | 90.7 to 91.7 |
| q0, q1, up through vdd/2 after rst rose (ps) | 21.0, 20.8, 18.0 | 25.8, 25.5, 22.9 | 32.9, 32.4 to 32.5, 29.9 |
| rst's end after the last flop's clear (ps) | 28.9 or more | 40.0 or more | 57.9 or more |
| flops set 1.5 ns after a reference edge | none of 26 | none of 30 | none of 30 |
| Tup (ps; the earlier reset in brackets) | 456.4 (458.4) | 524.0 (525.5) | 535.1 (539.9) |
| lock point at k = 0 (ps) | 540.95 (540.77) | 575.33 (575.19) | 581.25 (584.03) |
| bb falls between (ps) | 560 and 580 (the same) | 620 and 640 (the same) | 600 and 620 (the same) |
| 16 Iu, the slope at k = 0 (uA) | 60.07 (60.05) | 60.45 (60.43) | 67.41 (66.99) |

From the pfddac charge bench's deck (benches/dev/pfddac_charge.tcl, icode 7, cp at 0.35 V,
largest step 2 ps, 26 comparisons at ff and 30 at tt and ss, the bb sweep at k = 8 taken to 700
ps at tt and ss), run from a scratch copy of it that also measures the reset at every comparison: ff 10:18 to 10:27 UTC, tt
10:27 to 10:38, ss 10:38 to 10:48, the earlier cell in the same deck at ff 10:11 to 10:18 (there
rst was 17.5 ps wide and q0 crossed vdd/2 21.3 ps after rst rose: 3.8 ps after rst had ended) and
at tt 10:59 to 11:09 (rst 22.7 ps wide, q0 through vdd/2 25.3 ps after rst rose: 2.6 ps after rst
had ended; both cells left no flop set in that deck, the q0 of the earlier one coming through on
the momentum of its partial reset), and at ss 11:11 to 11:21 (rst 30.0 ps, q0 32.1 ps).

What is left: while dn is high and clr low (from the up flop's clear to the last flop's, and from
phi0's edge to ref's while q0 alone is set) neither Nd6 nor Nd9 conducts and dr is held by Cd
alone. At ss (125 C) Nd6's leakage charges it meanwhile, so Tup shortens as t_ref - t_phi0 grows:
the slope of the charge against t_ref - t_phi0 reads 0.6 % steeper than with the earlier reset,
and Tup 4.8 ps shorter at the deck's last comparison (the table; 0.02 % at tt and ff). A dr held
low by a device of its own until the delay starts (for instance the delay's input made
not((up and q1) or rst)) would remove it; not built, not run.

Under mismatch: the model bench's die table (benches/model/die.tcl as of the working tree of
10:03 UTC, through a scratch driver) at tt, icode 6, cp at mid-window, for the nominal die and the
seven seeds on which the earlier cell's reset left q0 set (4, 5, 12, 13, 21, 25) or q1 set (27),
10:48 to 10:59 UTC: every die gave its figures, none with a flop still set 1.9 ns after a
reference edge. The nominal die: L0 558.60 ps, Tup 524.97 ps, decision point 625.00 ps (the
earlier cell, the model bench's die table at tt of 09:13 UTC: 558.76, 526.22, 625.00). The seven
seeds' own figures spread as the other seeds' do under that mismatch (L0 from 2 ps to beyond the
reference period), which is the pump's matter (docs/failures/pfd-die-mismatch.md), not the
reset's. At ff (the same driver, icode 7, 11:21 to 11:38 UTC) the nominal die and seeds 4, 5
and 27 gave their figures too, none with a flop left set; the nominal die's deck ran at the
table's 5 ps largest step to its end (853 s of processor time), where the earlier cell's had
stopped on 'Timestep too small' at 44.1 ns (docs/failures/pfd-die-mismatch.md): L0 509.31 ps,
Tup 457.14 ps, decision point 565.0 ps. The other seeds and ss were not run with the die table.

The loop bench, `signoff sim signoff/deltatile.toml loop --corner C --at frac=16.125` on the
scratch copy (the whole loop, the working tree's logic), started 10:18 UTC:

| | ff | tt |
|---|---|---|
| run (UTC) | 10:18 to 11:09 | 10:18 to 11:02 |
| lock_ppm | 2.7664 | 14.4487 |
| ref_spur_dbc | -41.171 | -46.379 |
| frac_sideband_dbc | -47.57 | -52.41 |
| frac_sideband_model_dbc | -47.74 | -53.70 |
| charge_outliers | 0 | 0 |
| loop_dac_gain, loop_lock_ps | 1.0488, 502.32 | 1.0281, 533.11 |
| transient | 423.0 ns, 109335 points, 2675 s | 423.05 ns, 99496 points, 2374 s |

Each transient ran to its end, with no 'Timestep too small' in any log of the run. Against the
earlier reset: the ff sideband was -28.96 dBc (the bench's run of 2026-12-19 13:42 UTC, commit
414aec2) and at tt -51.93 dBc (the run T1 of 2026-12-20, ended 00:47 UTC); CI6's whole signoff run has lock_ppm 2.40 (ff) and 13.42 (tt),
ref_spur -41.51 and -46.30 dBc. The scratch copy also holds the working tree's uncommitted logic
and bench changes, so the lock and spur figures are not a comparison of the two cells alone (the
earlier cell was not run in this tree). At ff the sideband and the model fitted to the run now
agree within 0.2 dB, and no comparison departs from the charge law: no lost race in the window.
Not run with this cell: the loop bench at ss, the step and model benches, the die table's other
seeds, and ss with the die table.

**In the whole signoff run W7** (`make signoff` on a clean clone of commit a2d54d8, which holds
this cell, 2026-12-20 14:37 UTC, schematic): the loop bench gave at ff lock_ppm 2.7664,
ref_spur -41.171 dBc, frac_sideband -47.57 dBc (the model -47.74), at tt 14.4487 ppm, -46.379 dBc,
-52.41 dBc (-53.70), the same figures as the scratch runs above, and at ss 18.2097 ppm, -49.361
dBc, -56.57 dBc (-59.02); the step bench's model_err_pct 5.915 (ff), 0.805 (tt), 2.455 % (ss);
the model bench's die table left no flop set on any die at any corner (the dies it refuses, it
refuses for their lock point, docs/failures/pfd-die-mismatch.md). What is left is the floating dr
above (then pending pfd_dr_hold, a row removed with W14: below).

**The hold, tried on a development copy, not in the cell** (2026-12-21): Nd10 (nmos, 1 fin,
20 nm, gate nad, drain dr) in series with Nd11 (the same, gate dn) to vss hold dr at vss while
the delay has not fired and is not running, from the last flop's clear until dn falls; rst still
ends only with clr. Built together with the starved devices drawn from one array (the note on the
pfd under a whole die's mismatch, section 3), so its figures are that cell's: the charge bench
with k = 0 only (`tclsh benches/dev/pfddac_charge.tcl CORNER DIR 0`, icode 7, cp at 0.35 V;
05:24 to 05:28 UTC) read 16 Iu +0.25 % (tt), +0.21 % (ss) and -0.07 % (ff) against the earlier
reset, where the cell without the hold read +0.03, +0.63 and +0.03 %: the steep ss slope was
gone, and what was left between the corners was the meshes' coupling onto vbd. The hold was not
run apart from the meshes, nor in the loop bench; it waits with them (on a development branch
that did not land on main). pfd_dr_hold left pending with W14 (commit 4ab1a82), where the pfd's
reset delay and bb's replica became two static chains of identical stages
(docs/failures/pfd-die-mismatch.md, sections 4 and 5).
