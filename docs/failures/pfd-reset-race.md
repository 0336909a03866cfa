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

**Fix.** Not made here: the pfd is not this part's cell. A reset that holds until every flop has
reset (rst ended by q0, q1 and up all low, or a reset pulse of its own fixed width) would remove
it. Meanwhile the lock probe keeps its comparisons 460 to 620 ps after phi0 (benches/lib/loopdeck.tcl),
where they reset cleanly at every corner.

**Later runs: the race in lock, and under mismatch.** The placement in lock does not protect the
comparison. In a scratch transient of the loop deck at ff from the loop bench's start (2026-12-20,
08:04 to 08:31 UTC, commit 39e4ed7, schematic), the comparison at 185.0 ns, 633 ps after phi0,
left q0 set (it fell to 0.375 V): -49.2 fC in it and -28.1 fC in the next. That one event gives
the loop bench's -29 dBc fractional sideband at ff (docs/failures/loop-ff-frac-sideband.md).
Under the specification's mismatch, with every device of the pump and the pfd drawn, the reset
left q0 set on 6 of 30 dies and q1 set on 1 at tt (a model bench with a die table in development,
09:13 UTC). The repair, a reset held until all three flops have cleared, is not in the cell yet:
a NOR3 version stopped the ff loop on 'Timestep too small' (the loop note has the figures).
