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
where they reset cleanly at every corner; in lock the loop sits at 489 ps and more after phi0 at
ff (more than 240 ps after phi1), and the loop runs show no such cycle.
