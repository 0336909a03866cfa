# PFD: a reset pulse that can end before q0 has turned (ff)

**Symptom.** In the loop bench's lock probe at ff (band 1, icode 7, 16+1/8) a comparison whose
reference edge came 389 ps after phi0 left q0 set after the reset: the down units stayed on until
the next reference edge and the probe read -87 fC where its neighbours read a few fC. In lock, a
scratch transient of the loop deck at ff (a development run of 2026-12-20 08:04 to 08:31 UTC on
commit 39e4ed7, schematic) left q0 set at 185.0 ns (-49.2 fC, then -28.1 fC): the loop bench's -29
dBc sideband at ff (docs/failures/loop-ff-frac-sideband.md). Under a whole die's mismatch the reset
left q0 set on 6 of 30 dies and q1 on 1 at tt (docs/failures/pfd-die-mismatch.md).

**Cause.** rst was the NOR of upn and nad, so it ended as soon as the up flop had reset: at ff rst
stood above 0.5 V for about 15 ps, and q0 fell only to 0.41 V before its keeper pulled it back.
The pulse that resets the flops lasted as long as the fastest flop's own reset, with no margin for
the slowest: a race.

**Fix.** The reset holds until every flop has cleared: rst = (up or q0 or q1) and not nad. A NOR3
of q0, q1 and up (node clr) takes upn's place, and the reset delay's discharge takes clr in place
of dn, so nad stays low until the last flop has cleared (the pfd cell's text block has the sizes).
0.1 fF x cfac on dn (Cdn) is needed: without it the lock probe at ff stopped on 'Timestep too
small' at 9.097 ns as up rose and dn fell (docs/failures/loop-ff-timestep-en.md). Checked in the
pfddac charge deck (icode 7, cp 0.35 V, 2 ps, a development run of 2026-12-20 10:18 to 10:48 UTC on
commit 39e4ed7's working tree with the cell, schematic): rst 49.9 to 50.3 ps wide at ff, 65.8 to
66.3 at tt, 90.7 to 91.7 at ss, ending 28.9, 40.0 and 57.9 ps or more after the last flop's clear;
no flop set in 26 to 30 comparisons; Tup 456.4, 524.0, 535.1 ps. The earlier cell's rst was 17.5
ps wide at ff, q0 through vdd/2 3.8 ps after it ended. Left then: dr held by Cd alone while dn is
high and clr low, so at ss Nd6's leakage shortened Tup by 4.8 ps at the deck's last comparison
(then pending pfd_dr_hold; gone with the static chains of W14, pfd-die-mismatch.md, sections 4
and 5).

**Run.** W7 (the record of runs; commit a2d54d8, which holds this cell): the loop bench at ff
lock_ppm 2.7664, ref_spur -41.171 dBc, frac_sideband -47.57 dBc (the model -47.74), at tt 14.4487
ppm, -46.379, -52.41 dBc (-53.70), at ss 18.2097 ppm, -49.361, -56.57 dBc (-59.02), each transient
to its end with no 'Timestep too small'; the model bench's die table left no flop set on any die
at any corner. Against the earlier reset: the ff sideband -28.96 dBc (a development run of
2026-12-19 13:42 UTC on commit 414aec2, schematic) and at tt -51.93 dBc (the run T1 of 2026-12-20).
