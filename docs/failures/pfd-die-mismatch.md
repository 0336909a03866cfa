# pfd: under a whole die's mismatch the reset leaves flops set, and bb's decision point leaves the lock range

**Symptom.** The model bench's die table (benches/model/die.tcl: the nominal die and 30 seeds,
every device of the bias, the units, the up source and the pfd with its own delvtrand, 15 mV
sigma; a die's lock point L0, its up pulse Tup and bb's decision point DP by a bisection to 10 ps)
at tt, on the pfd with a starved reset delay (a development run of 2026-12-20 09:13 UTC on commit
39e4ed7, its working tree uncommitted, schematic): 22 of 30 seeds measured; **1.** q0 or q1 left
set by the reset on seeds 4, 5, 12, 13, 21, 25 and 27; **2.** DP - L0 from -168.2 to +688.5 ps, L0
90 to 1179 ps, where the trim needs DP inside L0 + 0.1 Tv .. L0 + 0.9 Tv (16.7 to 150 ps at 6 GHz):
8 of 22 seeds there. At ff the nominal die's deck stopped on 'Timestep too small' at 44.1 ns.

**Cause.** 1: the race of docs/failures/pfd-reset-race.md: the reset pulse lasted as long as the
fastest flop's own reset, and 15 mV on the flops' 1- and 2-fin devices made another slower. 2: the
replica follows the reset delay's current (vbd) and its own devices, while L0 = (Iup Tup + qfix) /
(16 Iu) moves with the up source against the units (47 to 70 % one sigma then), which no replica
follows. **3.** One array of identical units for the starved delay and the replica (tried on a
development copy) still followed vbd and ended each path in a slow ramp: DP - L0 217 to 237 ps
one sigma with everything drawn.

**Fix.** 1: the reset repaired in the cell (clr = NOR(up, q0, q1), pfd-reset-race.md). **4.** The
reset delay and bb's replica as static chains of identical stages (a 1-fin slvt inverter loading an
8-fin 200 nm nmos gate), taking nothing from the bias. On the twelve- and fourteen-stage chains
(a development run of 2026-12-21 10:47 to 12:04 UTC on commit 0a6fa5f, its working tree with the
cell, schematic; `tclsh benches/dev/pfd_dies.tcl`): Tup one sigma 8.05, 8.95 and 7.34 ps (7 to 9 ps)
at tt, ss and ff, DP - L0 one sigma 35.8, 35.7 and 42.9 ps with every device drawn (-31.6 to
+137.7 ps), no die with a flop left set; what is left is the up source against the units. Die
decks that crawled at tt were cured by driving each icode bit through 1 kohm (icode sources'
branch currents jittering by 0.34 pA against ngspice's 1 pA abstol). **5.** The twelve-stage
chain's L0 (475.9 ps at tt, 540.2 ss, 488.2 ff) lies below two VCO periods at 16+1/8 (498 ps):
where the dither puts phi0 less than two periods ahead, phi1 comes after the reference and the
charge law bends. T4 (the record of runs) on it: jitter 4.0769 ps at tt (the dither's share 3.1433
ps against 2.0735), frac_spur -40.448, -38.472 and -42.909 dBc at tt, ss and ff. So the chains
became sixteen and eighteen stages (L0 625.5, 701.0, 629.1 ps on the nominal die), with the cold
start C3's first-order dither below N = 21 keeping L0 inside the logic's k budget (about 570 ps
at 3.5 GHz); in the cells since commit b7359a1.

**Run.** W14 (the record of runs; commit 40b59ba): jitter 2.609 ps at tt; frac_spur -60.27,
-48.73 and -45.25 dBc at tt, ss and ff; the die tables' L0 534.3 to 712.1, 644.8 to 809.9 and
499.7 to 729.8 ps, every die at -35 dBc or below after its own trim.
