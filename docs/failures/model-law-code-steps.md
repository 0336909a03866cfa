# The icode law's deck: 'Timestep too small' where the bias's code bits turn over

**What broke.** The icode law's deck (benches/model/mismatch.tcl mismatch::law_deck: the 30 seeds'
copies of the bias, the icode bits stepping the code in one transient) stopped on "TRAN: Timestep
too small ... trouble with node xb1.icn0" (or xbS.vn, xbS.db0) in a change of the bits, and every
smaller step after it failed down to 1e-20 s. Seen in scratch decks at tt on the binary-weighted
branches (2026-12-22 05:40 to 06:00 UTC, schematic): a plain 1 ns ramp of the bits failed at the
first change (2.0003 us, a third of the way up); with PWL corners a tenth of the change apart
between 0.3 and 0.7 of it, at the 3 to 4 change. On the thermometer's bias (the tree of pass
switches) with the codes in their own order 0..15 and the corners of the fix, at ff at the 1 to 2
change (3.801 us, icode0 falling as icode1 rose): 5 of the 30 seeds, each alone, stopped there.

**Reading it.** Each failure came in a step that moved a bit by some 40 to 80 mV through the middle
of its change, where a copy's inverter (icode to icn, a node of some fractions of a fF) and its
steering or pass switches turn over. The step before it had been taken and solved; the next one did
not converge, and no smaller one did after it: neither Gear's nor the trapezoidal rule, nor itl4 =
100, reltol 1e-4, vntol 1e-5, chgtol, rshunt, gmin, maxord = 1 or KLU changed that, nor did the kit
models without gate current (igcmod = 0) or without GIDL. A deck of one nominal bias from its
operating point, a bit ramped over 100 ns, ran with largest steps of 1 to 8 ns (up to 56 mV a step)
and stopped with 12 ns. Holding a bit at any level of its change (0.30 to 0.40 V) and running on
with 1 ps steps did not fail: the operating points are there, the steps across them are what fails.
A DC sweep of the same deck through the codes (the thermometer, ff) stopped as well (ramps of a
quarter of vdd: 'Timestep too small' at node xb1.vn) or took 194 s, gmin stepping at every code (no
ramp).

**Fix.** The deck bounds the bits' steps: each change is a ramp over 2 ns with PWL corners at
0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7 and 1 of it (after each corner ngspice steps a tenth of the
interval to the next and at most doubles, so a bit moves by at most some 20 mV a step through the
middle), and it holds the codes in a Gray code's order (0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8),
so that one bit, one inverter a copy, turns over at a time. With both, every seed alone and the 30
together ran at tt, ss and ff on the binary-weighted branches and on the thermometer (scratch
decks 2026-12-22 06:50 to 07:05 UTC; model bench runs, a development run of 2026-12-22 07:07 to
07:31 UTC on the working tree that commit 536c932 took, model on the schematic blocks). The corners cost some 37 time points a change, most of
the deck's: 62.0, 74.1 and 64.1 s of processor time at tt, ss and ff in those runs (the unit
spread's deck 31.6, 37.2 and 35.2 s in the same runs).
