# pfd: under a whole die's mismatch the reset leaves flops set, and bb's decision point leaves the lock range

**What was measured.** The model bench's die table (benches/model/die.tcl): the nominal die and
the unit spread's 30 seeds, every transistor of the bias, the sixteen units, the up source and
the pfd with its own delvtrand from the specification's 15 mV sigma normal law (the pump's draws
are the unit spread's, so the units' and up source's currents of a seed are its die's); one
transient a die, cp held at mid-window, k = 0, the channel's icode: its lock point at k = 0 (L0),
its up pulse (Tup) and bb's decision point, read by a bisection on t_ref - t_phi0 inside the
transient to a bracket of 10 ps. The trim needs the decision point strictly inside L0 + 0.1 Tv ..
L0 + 0.9 Tv: 16.7 to 150 ps at 6 GHz (Tv 167 ps), 33 to 300 ps at 3 GHz.

## 1. The reset leaves q0 or q1 set (not fixed in the cell)

- What breaks: rst = NOR(upn, nad) ends as soon as the up flop has cleared, a pulse of some 20 ps.
  On some dies a slower q0 flop loses that race and stays set after every reset: seed 5 at tt in a
  scratch die deck (icode 6, cp at 0.375 V, the trapezoidal rule at 2 ps, 2026-12-20 08:38 UTC,
  schematic) and seed 4 in the model bench's die table at tt (run below); seeds 1, 2, 6 and the
  nominal die reset. A die with q0 stuck sinks the units' current through most of each period (its
  charge per comparison does not fall with t_ref - t_phi0); one with q1 stuck would have no phi1
  share. The bench's die table names every such seed (die_failed_seeds, '#' lines).
- Cause: the race of docs/failures/pfd-reset-race.md (seen there at ff on the nominal die for
  some placements): the pulse that resets the flops lasts as long as the fastest flop's own reset,
  and 15 mV on the flops' 1- and 2-fin devices makes one of the others slower than that.
- Fix, tried in a scratch copy of the netlist (not in the cell): rst = NOR(clr, nad) with clr =
  NOR(up, q0, q1) (pmos 2 fins in series, nmos 1 fin), and the delay's input dn an AOI21,
  not((up and q1) or rst) (a 2-fin pmos, gate rst, in series with dn's pull-up pair and a 1-fin
  nmos across its pull-down), so that the delay stays fired while rst is high and rst ends only
  once all three flops have cleared: eight transistors (83 in the cell). Scratch die decks of that
  netlist at tt (08:46 to 08:50 UTC, the trapezoidal rule at 5 ps): seed 5 resets in every
  comparison (and seed 1); the nominal die's Tup 527.8 ps (526.2 with the cell as drawn, the
  bench's run below), decision point 625 ps (the same bracket, 620 to 630 ps). Not taken into the
  cell: the decision point (2, below) is out of reach here, and a change of the pfd wants the
  model bench at tt, ss and ff and the loop bench at tt on it, which did not fit before the
  session's end.
- Gear's method at 5 ps, which the first scratch decks used, overstates the race: with it the
  nominal die at ff and seed 1 at tt kept q0 or q1 set, where the trapezoidal rule at 2 and 5 ps
  clears them (the nominal die at ff: the up pulse 521, 490, 475 ps at 2 ps and 522, 491, 476 ps
  at 5 ps in its first three comparisons). A race this close is at the mercy of the integration;
  the die table runs the trapezoidal rule at 5 ps.

## 2. The decision point against the lock point

- Scratch die decks at tt (schematic, 2026-12-20, the decision point less the die's own L0):
  nominal +64 ps; seed 6 -145 ps (L0 1178 ps: its up source 1.49 of sixteen units, Tup 732 ps,
  the replica 1025 ps); with the reset of the scratch copy, seed 5 +430 ps (L0 5 ps: its up source
  0.16 of sixteen units).
- The model bench's die table at tt (`MODEL_DIE_JOBS=2 signoff sim signoff/deltatile.toml model
  --corner tt`, the development run M1, 2026-12-20 09:13 UTC, the working tree of the trim's development (uncommitted) on commit 39e4ed7, die table 09:27 to 09:48 UTC, the
  cells as drawn, schematic; icode 6, cp at 0.375 V): 22 of the 30 seeds measured, 8 without
  figures (q0 left set by the reset on seeds 4, 5, 12, 13, 21 and 25, q1 on seed 27; seed 15's
  charge line reaches zero before phi0, its up source far below sixteen units). The nominal die:
  L0 558.8 ps (the charge deck's 560.2), Tup 526.2 ps, bb decides at 625 ps (bracket 620 to 630
  ps), +66.2 ps after L0. Over the 22 seeds the decision point less L0 runs from -168.2 ps (seed 16)
  to +688.5 ps (seed 10); L0 from 90 to 1179 ps, Tup from 182 to 970 ps. Strictly inside L0 + 0.1
  Tv .. L0 + 0.9 Tv: 8 of 22 seeds at 6 GHz (16.7 to 150 ps), 10 at 4 GHz, 12 at 3 GHz. The up
  pulse still moved by up to 7.9 ps over a seed's last settling comparison (seed 10). The die
  table took 2341 s of processor time (291 comparisons; 3 seeds ran the wide bisection again).
  That run's bench was stopped by signoff's 40-minute limit in its noise estimate, after the die
  table had printed.
- ss, the die table alone (a scratch driver of the same procedures: the pump window, the bias's
  operating point, the mismatch deck and die::run, seeds 1 to 8, icode 5, cp at 0.354 V, 09:36 to
  09:48 UTC): the nominal die +30.3 ps (L0 584.8 ps, Tup 542.2 ps, decision 615 ps); seeds 1 to 8
  from -191.1 ps (seed 6) to +395.7 ps (seed 5), seed 4's q0 left set; 1 of 7 inside at 6 GHz, 2
  at 3 GHz; 666 s.
- ff: not measured. The nominal die's deck stopped on 'Timestep too small' at 44.1 ns with the
  trapezoidal rule at 5 ps after 603 s (09:24 to 09:34 UTC); its 2 ps retry was stopped for time.
  (The model bench run at ff of 09:01 UTC was stopped for time before its die table.)
- Cause: the replica follows the reset delay's current (vbd) and its own devices, while L0 =
  (Iup Tup + qfix) / (16 Iu) moves with the up source against the units, 47 to 70 % one sigma,
  which no delay replica follows. The sampler's own share is steady: the decision point less the
  replica's delay read 23.2 ps on the nominal die and on seed 6, whose replica ran 410 ps slower.
- So no sizing of the replica brings the decision point inside 0.1 to 0.9 Tv on every die while
  the up source spreads as it does; matching the up source to 2 % (a tenth of what the tried
  resizing reached, docs/failures/pump-mismatch-spread.md) would be needed. Not fixed.

**What would fix it: a select that the logic calibrates.** (Not drawn; it needs logic that this
part does not own.) Port on pfd, pfddac and deltatile_core: `bbsel[3:0]`, static, from
deltatile_ctrl through drvi as the other controls, changed on the reference's falling edge. Each
code adds a step to the replica's capacitor (er: binary-weighted capacitors, each through an nmos
switch whose gate is a bit), code 0 the shortest delay. The logic sets it before the DAC-gain
trim: at the calibration fraction, where t_ref - t_phi0 spans L0 .. L0 + Tv, it counts bb's ones
over a fixed number of comparisons and moves the code (a binary search, four steps) until bb's duty
is nearest one half, which puts the decision point near L0 + Tv / 2 on every die. The range the
codes must cover is the die table's spread of the offset, turned round and widened by the window:
from (16.7 ps - the largest offset) to (150 ps - the least), with a step under the window's width
(133 ps at 6 GHz) less the duty count's resolution. The measured delays per code at each corner
are not in hand yet (see the status below).

**Cost: what it was.** One die is 193 transistors; a comparison of 4 ns at a largest step of
5 ps costs 3.5 to 5 s of one core on this machine with the other cores busy. The first die table
(the run at tt above) took 2341 s for 291 comparisons, two causes:

- Every deck ran its transient twice: ngspice -b runs a deck's dot analysis once more after a
  .control section that already ran it, unless the section ends with quit (scratch deck of an RC
  at 10:15 UTC: the measurement printed twice, with quit once; a die deck's log held two
  'Initial Transient Solution' blocks). The decks of benches/model/die.tcl, charge.tcl,
  mismatch.tcl and noise.tcl (noise::with_quit) now end with quit; the results are the first
  run's, unchanged.
- The decks started with uic (every node but the .ic ones at 0 V): the start kicked vbd, vbn and
  vbp by some millivolts, which decayed over 9 to 27 ns, so each die spent 5 to 8 comparisons
  settling and still moved its up pulse by up to 7.9 ps over the last (seed 10). From a DC
  operating point of the whole die (no uic) the nominal die's up pulse read 524.3 ps in its
  first comparison and 524.3 to 526.0 ps in the other nine (with uic: 574.5 falling to 525.1 ps
  over fifteen), its charge in the first 1 % off the later ones and within 0.1 % from the second.
  The operating point comes by source stepping (gminsteps=0): gmin stepping, with the bias's
  nodes held by .ic or guessed by .nodeset, reported a singular matrix at the flops' thermal
  nodes on the nominal die at tt (as in docs/failures/model-charge-op-singular.md). But source
  stepping found no point for the nominal die at ff (its model bench of 10:21 UTC stopped there),
  and reported a singular matrix on seeds 8, 22, 24, 27 and 29 at tt (the model bench of 10:21
  UTC: those seeds gave no figures); gmin stepping was clean on the nominal die at ff and on seed 8
  at tt, but whether a singular matrix turns up hangs on the guess's fourth digit (seed 8: the
  bias's b3 guessed at 0.6999989 V reported one with gmin stepping, at 0.6999988 V none). So a die
  whose operating point fails is probed with gmin stepping on a 0.1 ns deck and runs again with
  it, or, if that fails too, from uic with 6 settling comparisons (its settling left is printed as
  every die's is). At ss (run below) all 13 dies whose operating point failed met the singular
  matrix in ngspice's first plain Newton step, before any stepping; the decks now skip that step
  (noopiter), with which 0.1 ns probes of six such decks (ss seeds 0, 1, 10, 12; tt seeds 8, 27)
  found their points cleanly by source stepping (11:26 UTC). The runs below had that step.

**Cost: what it is.** The nominal die 10 comparisons (3 settling, a wide bisection of 7), each
seed 6 (one settling comparison at 800 ps, the lock line's two at 600 and 1000 ps (350 and 1000
ps since, below), a narrow
bisection of 3 from its replica's delay plus the sampler share); a seed beyond the narrow reach
runs again with a bisection of 4 from 75 ps beyond on its side (7 comparisons), then the wide
one. A scratch die table at tt (the model bench's procedures, the 09:13 run's netlist, the
nominal die and seeds 1, 4, 6, 7 and 11, three decks at once, 10:18 to 10:21 UTC, schematic):
232.6 s in all, the nominal 53.9 s, a seed 20.8 to 29.1 s, seeds 7 and 11 (40 and 70 ps below the
narrow start) 51.5 and 55.6 s with their second try; the up pulse moved by at most 0.42 ps over a
seed's bisection. Against the first table: the nominal L0 559.34 ps (558.76), Tup 524.93 ps
(526.22), decision point 625.0 ps (625.0); seed 1 L0 670.04 (671.26), decision point 963.75
(964.60); seed 6 L0 1168.22 (1178.69), decision point 1028.8 (1037.6), Tup 728.2 (738.2: the first
table's seed 6 had moved 6.4 ps over its last settling comparison); seed 4's q0 stays set as
before. A largest step of 10 or 20 ps stops the nominal die's transient on 'Timestep too small'
(node xbias.vn) at its first reset or phi0 edge from the operating point too, also with
trtol=1 or xmu=0.4 (scratch decks, 10:06 to 10:10 UTC). MODEL_DIE_JOBS runs several decks at once
(one ngspice thread each).

**The model bench with it, tt** (`MODEL_DIE_JOBS=2 signoff sim signoff/deltatile.toml model
--corner tt`, the development run M2, 2026-12-20 10:21 to 10:56 UTC, the working tree of the trim's development (uncommitted) on commit 6f7c1e9, die table 10:31 to 10:42
UTC, the cells as drawn, schematic; this version but for the operating point's fallbacks, which
came after it): die_cpu_s 1222.0 (174 comparisons; some 450 s of it the five seeds whose source
stepping reported a singular matrix, each run again at 2 ps for nothing), 19 of 30 seeds
measured, die_settling_left_ps 0.527. The nominal die L0 559.34 ps, Tup 524.93 ps, decision point
625.0 ps, +65.7 ps after L0 (bb_offset_ps 65.66). Over the 19 seeds the decision point less L0
runs from -174.6 ps (seed 16) to +603.0 ps (seed 15, L0 13.1 ps: its up source 0.088 of sixteen
units); inside L0 + 0.1 Tv .. L0 + 0.9 Tv 7 of 19 at 6 GHz, 9 at 4 GHz, 10 at 3 GHz. No figure:
seeds 4, 5, 12, 13, 21 and 25 (q0 left set by the reset), 8, 22, 24, 27 and 29 (the singular
matrix). With the fallbacks (scratch die tables of the same netlist, 10:44 to 10:50 UTC): seed 8
by gmin stepping L0 550.88 ps, decision point 875.59 ps; seed 29 from uic L0 967.48 ps, decision
point 1133.55 ps; seed 27 from uic leaves q1 set (as in the first table). The bench then stopped
in model/figures.py (an UnboundLocalError: its main() assigns the name worst, which it also calls
as a function), so it printed no frac_spur or cpu_s; its wall time was 35 min 8 s.

**This version, tt** (the model bench's procedures in a scratch driver on that run's netlist and
header, one deck at a time, 11:08 to 11:25 UTC, schematic): die_cpu_s 971.9, 23 of 30 seeds
measured, 7 without figures, all the reset race (q0 left set on 4, 5, 12, 13, 21 and 25, q1 on
27); 20 dies by source stepping, 4 from uic (seeds 8, 22, 24, 29; seed 24's up pulse still moved
10.8 ps over its bisection, and seed 8's L0 read 538.6 ps from uic against 550.9 ps from gmin
stepping in the scratch table above: a die from uic carries some 10 ps of settling). Decision
point less L0 -174.6 to +603.0 ps; inside 0.1 .. 0.9 Tv 8 of 23 at 6 GHz, 12 at 3 GHz.

**ss** (`MODEL_DIE_JOBS=1 signoff sim signoff/deltatile.toml model --corner ss`,
the development run M3, 2026-12-20 10:50 UTC, the same tree, schematic, icode 4): die_cpu_s 1170.1 (229 comparisons), 27 of 30
measured, seeds 4, 13 and 25 with q0 left set; 17 dies by source stepping, 11 from uic (their
direct Newton step, before any stepping, met the singular matrix; die_settling_left_ps 6.20,
seed 17). The nominal die L0 583.68 ps, Tup 539.86 ps, decision point 615.0 ps, +31.3 ps after L0.
Decision point less L0 -2394.0 ps (seed 21: L0 3410.6 ps, the charge line's zero far beyond the
comparisons at 600 to 1017 ps, Tup 1319 ps) to +528.6 ps (seed 15); without seed 21 the least is
-268.6 ps (seed 16).

**ff**: no die table. Source stepping finds no operating point for the nominal die; from gmin
stepping its transient stops on 'Timestep too small' at 16.1 ns with 5 ps steps (208 s) and at
20.1 ns with 2 ps steps (488 s), node vic3#branch, the source that holds icode3 at 0 V straight on
the bias's switch gate (scratch die table, 10:51 to 11:08 UTC). The same deck with each icode bit
through 1 kohm from its source (as the charge deck drives them) ran 11.5 min of one core past
that point without stopping before it was stopped for time: not shown to finish. At ff a die
deck costs some 4 to 8 times a tt one.

**An extrapolated lock point is refused.** The lock point L0 is the zero of a line through the
charges of a die's comparisons with phi1 before the reference. On ss seed 21 that zero lay at
3410.6 ps, far beyond the comparisons (600 to 1017 ps): the line says nothing there, and the
decision point less that L0 (-2394 ps) was not a figure. die::merge now refuses a die whose L0
lies outside the span of the comparisons that drew its line, naming the die, its L0 and the span
(a failed row, as a reset left set). With the line's low comparison at 600 ps that refusal
would have taken 19 of the 28 ss dies of the 10:50 run and 16 of the 24 tt dies of the 10:21
run, so the low comparison moved to 350 ps (phi1 still well before the reference): scratch
decks of that run's ss netlist with only that comparison moved (13:33 to 13:36 UTC, schematic)
gave the nominal die L0 583.73 ps (583.68 before) and seed 26 384.2 ps (384.1 ps from the line
extrapolated 216 ps), their decision points, up pulses and replica delays within 0.1 ps; seed 15
(L0 75.3 ps) is refused rightly: below one VCO period the line does not hold (at 100 ps its
charge was -0.80 fC where the line gives -1.15 fC, its up pulse 667 ps against 520 ps). On the
old tables' L0s that still refuses about 10 of 28 dies at ss (below 350 ps: seeds 2, 5, 7, 15,
20, 22; just above 1000 ps: 4, 6, 14; and 21) and 8 of 24 at tt; they are dies whose up source
moves the lock point by hundreds of picoseconds (pending pump_matching), and the model bench
names them and counts them (frac_spur_die_missing).

**With the reset repaired in the cell** (clr = NOR(q0, q1, up), docs/failures/pfd-reset-race.md;
the model bench with this die table in development runs, `signoff sim signoff/deltatile.toml
model --corner C --out build/model/C` in scratch copies of the working tree, 2026-12-20 from
13:26 UTC, schematic, the machine shared with three other benches):
- tt (icode 6, two decks at once, die_cpu_s 831.4, the bench 2136.5 s of wall time) and ss
  (icode 4, 767.7 s, 1517.3 s), on the table before the refusal of an extrapolated lock point
  (above): every one of the 30 seeds gave its figures; no flop is left set on any die. The
  nominal die: tt L0 559.31 ps, decision point 625.0 ps (+65.7 ps); ss 582.20 ps, 615.0 ps
  (+32.8 ps). Over the seeds whose L0 lies within 350 to 1000 ps (17 at tt, 18 at ss): decision
  point less L0 -161.6 to +587.3 ps at tt, -259.0 to +337.7 ps at ss; with all seeds the
  extrapolated ones reach -3947 ps (tt seed 21, L0 5073.8 ps) and -2306 ps (ss seed 21).
- ff (icode 7, three decks at once, 1918.9 s, the bench 1856 s), with the refusal: 10 of 30
  seeds measured; 18 refused with L0 extrapolated (14 below 350 ps, from 55.7 to 329.2 ps; 4 above
  1000 ps, to 5503.7 ps on seed 21) and 2 whose charge line reaches zero at or before phi0 (seeds
  5 and 15). Over the 10: -114.1 to +265.8 ps; the nominal die L0 509.86 ps, decision point
  565.0 ps (+55.1 ps). Its nominal die found its point by gmin stepping and ran to its end at
  5 ps this time; five dies by gmin stepping, six from uic.
- frac_spur_die_dbc: tt +13.64 dBc (seed 21, the word held at 512 after DP_FAIL, its decision
  point extrapolated) and ss +4.56 dBc (seed 21) on the table before the refusal; ff -36.05 dBc
  over the 10 measured (seed 16, +1.93 % from exact), the words -1.35 to +1.93 % from exact.

**Status.** The reset race is fixed in the cell. The decision point is not where the trim needs
it on every die: of the seeds above, 6 of 17 at tt, 4 of 18 at ss and 5 of 10 at ff decide
inside L0 + 0.1 Tv .. L0 + 0.9 Tv at 6 GHz (8, 5 and 6 at 3 GHz), and the lock point itself spreads from below one VCO period to beyond the
reference period, because the up source against the sixteen units spreads by 47 to 70 % (one
sigma; pending pump_matching). Two repairs, not built: the up source and the units drawn for
matching (the lock point then spreads by tens of picoseconds, not hundreds), and a decision point
that the logic sets per die (a select of the replica's delay, the logic picking the tap at which
bb's duty over the dithered comparisons lies nearest one half, which needs no threshold that it
cannot measure). The die table would then read each die's lock point from comparisons about its
own L0 (a second deck for a die whose L0 lies outside the first one's span), where now it
refuses the die.

**Since: every die counted.** The die table is now the step bench's, and a die whose lock point
lies outside its first comparisons runs lock decks of its own about its L0; a die that still
cannot be measured is a failed die with its cause, never left out (docs/failures/model-die-uncounted.md).
In W8 (`.ci/run` on a clean clone of commit a2a9dae, 2026-12-21) 29 of 30 dies were measured at
tt and ss and 26 at ff, 10, 13 and 6 of 30 meet -35 dBc after their own trim, and seed 21's lock
point lies beyond a reference period at every corner (then pending die_yield and bb_spread, rows removed with W14).

## 3. The reset delay and the replica from one array: tried on a development copy, not in the cells (2026-12-21)

- Seen: on top of the pump's spread (bb_spread: the decision point less L0 -559.1 to +585.4 ps at
  tt in W8, most of it the up source's), the pfd's own two delays parted: Nd5 was one 2-fin
  instance, the replica four 1-fin instances, and under 15 mV an instance they parted by -402 to
  +313 ps over eight draws at tt.
- Cause: the kit's mismatch is one delvtrand per instance, whatever its fins. A weak-inversion
  unit spreads some 38 % in current under 15 mV, so a path spreads as 38 % over the square root of
  its instances; the reset delay and the replica are two paths and spread apart.
- Tried: both starved sources from one array of identical units (pmos_lvt, 80 nm, 1 fin, gate on
  vbd), each path a mesh of 5 layers in series of 10 units in parallel with the layers' nodes
  shared (50 units a path, about the 2-fin device's current); Cd 1.32 fF x cfac, the replica's Ce
  1.69 fF x cfac and a 4-fin nmos gate capacitance on er (Nec, so that DP - L0 holds at ff, where
  the capacitors' cfac and the pump's L0 / Tup pull it apart); Cvbd 60 fF x cfac from vbd to vdd
  against the meshes' kicks; and the hold of dr (docs/failures/pfd-reset-race.md). Also tried
  at tt: 6 x 3 and 8 x 4 meshes, and separate strings (24 wire loads at vdd dumped onto dr: Tup
  450 ps at tt, 417 at ss).
- Cost: the pfd 81 to 179 transistors, a die 199 to 297; the nominal die's deck 24.5 to 32.6 s
  of processor time at tt (10 comparisons), the charge bench at ss 2 min 20 s to 4 min 4 s.

**Measured** (`tclsh benches/dev/pfd_dies.tcl CORNER DIR [-pfd_only 1] [-op gmin]`, a driver of
die.tcl's own procedures: the header as signoff writes it (scripts/corners.tcl corner_header with
signoff's options line), the cells as one netlist in signoff/deltatile.toml's order, the pump of commit f723b99, the nominal
bias's operating point (charge::bias_ic), mismatch::run for the seeds' currents and bias points,
die::run over seed 0 and seeds 1 to 30, 3 decks at once, die::merge; -pfd_only 1 zeroes the
pump's draws, the first of each seed, so that only the pfd's instances are drawn and every seed
takes the nominal bias; icode 6 at tt, 4 at ss, 7 at ff (the die tables' channel 16+1/64), cp at
mid-window (benches/lib/pump_window.tcl: 0.3749, 0.3541, 0.3955 V); schematic, the working tree
of commit f723b99 with this cell, uncommitted; 2026-12-21). The driver reproduces the die table
on the 2-fin cell at tt (04:44 to 04:51 UTC): the nominal die L0 559.09 ps, Tup 523.63 ps, DP
625.0 ps (+65.9; the table of 2026-12-20: 559.34, 524.93, 625.0), seed 1 L0 666.7 and DP 971.0
ps (670.0 and 963.8), seed 6 L0 1180.8 and DP 1047.4 ps (1168.2 and 1028.8; these two from uic,
with the nominal's method). Its tt nominal needs -op gmin: from source stepping's point the
transient stops at 2 ps ('Timestep too small', an icode source's branch), with either cell.

The nominal die (the same driver, no seed, 05:23 UTC; the 2-fin cell at tt 04:51 UTC, at ss and
ff the die tables of 2026-12-20, the M3 run and 11:21 UTC):

| | tt | ss | ff |
|---|---|---|---|
| Tup, 2-fin cell -> this cell (ps) | 523.63 -> 527.10 | 539.86 -> 524.59 | 457.14 -> 461.55 |
| L0 (ps) | 559.09 -> 562.26 | 583.68 -> 569.81 | 509.31 -> 519.34 |
| DP (ps, bracket 10) | 625.0 -> 675.0 | 615.0 -> 655.0 | 565.0 -> 595.0 |
| DP - L0 (ps) | +65.9 -> +112.7 | +31.3 -> +85.2 | +55.7 -> +75.7 |
| rst width (ps) | 65.5 to 66.3 -> 66.2 to 66.9 | 90.7 to 91.7 -> 90.8 to 92.2 | 49.9 to 50.3 -> 50.4 to 50.9 |
| rst after the last flop's clear (ps) | 39.7 -> 39.9 or more | 57.9 -> 57.5 or more | 28.9 -> 28.9 or more |

(the 2-fin cell's rst at ss and ff from the charge bench's deck of 2026-12-20, the cell's comment.)
DP - L0 against the replica's capacitor: 377 ps per fF of Ce at tt, 378 at ss, 315 at ff (DP to a
10 ps bracket), the replica's delay 360, 366 and 301 ps per fF (10 x 5 meshes, Cd 1.41 fF, Ce 1.90
against 1.74 fF, no Cvbd; 05:05 to 05:08 UTC).

Over the 30 seeds (`tclsh benches/dev/pfd_dies.tcl C DIR [-pfd_only 1]`, -op gmin at tt; DP -
kTup is DP - Tup x the nominal's L0 / Tup, which takes out the up source's share; ps):

| corner | draws | dies | Tup sigma (min..max) | DP sigma (min..max) | DP - L0 sigma (min..max) | DP - kTup sigma (min..max) | L0 sigma (min..max) | run (UTC), cpu, wall |
|---|---|---|---|---|---|---|---|---|
| tt | pfd only | 30 of 30 | 37.0 (454.2..602.8) | 46.6 (569.6..758.4) | 49.0 (-5.9..219.8) | 47.9 (-4.2..218.7) | 41.2 (482.2..646.7) | 05:28, 750 s, 295 s |
| ss | pfd only | 30 of 30 | 31.7 (463.5..596.6) | 40.2 (569.1..732.4) | 42.4 (-9.1..180.9) | 41.8 (-7.7..182.1) | 35.2 (505.9..651.9) | 05:33, 740 s, 281 s |
| ff | pfd only | 30 of 30 | 41.2 (382.6..553.5) | 54.4 (472.0..697.4) | 53.3 (-52.0..193.6) | 52.5 (-52.2..194.8) | 46.8 (429.2..607.1) | 05:38, 799 s, 336 s |
| tt | all drawn | 29 of 30 | 252.4 (173.5..1115.2) | 280.5 (200.1..1194.0) | 237.2 (-433.6..566.5) | 59.1 (-61.7..219.3) | 360.4 (40.5..1436.8) | 05:43, 927 s, 351 s |
| ss | all drawn | 29 of 30 | 267.1 (240.4..1280.0) | 305.4 (273.7..1350.7) | 217.7 (-224.7..541.6) | 58.3 (-39.6..214.2) | 349.9 (86.9..1382.6) | 05:49, 750 s, 301 s |
| ff | all drawn | 26 of 30 | 193.5 (116.5..787.6) | 224.5 (134.8..976.1) | 217.8 (-468.2..662.0) | 51.8 (-97.2..178.9) | 273.9 (29.6..1159.8) | 05:54, 1425 s, 575 s |

- The pfd alone: DP - L0 spreads by 49.0 ps at tt (one sigma), 42.4 at ss and 53.3 at ff, Tup by
  37.0, 31.7 and 41.2 ps (7 %, 6 %, 9 %). With the pfd drawn as at commit f723b99 the two delays
  parted by up to 400 ps (eight draws at tt, above). The 2-fin cell with the pfd alone drawn was not run in this driver (the table above is this cell's). The tried sizes at tt :
  18 units a path 72.7 ps, 32 units 56.2 ps, 50 units 48.9 ps (without Cvbd) and 49.0 (with). The
  square root's law would give 40 ps for 50 units from the 18-unit figure: the rest is the other
  devices (flops, NAND and inverter thresholds, the sampler). Outside 0 to +270 ps after L0:
  seed 25 at tt (-5.9 ps) and ss (-9.1 ps), where its replica ran 15 % short of the nominal's
  (547.5 against 646.3 ps at tt) and its Tup 2 % long; at ff, where the nominal sits lower (+75.7
  ps), seeds 25 (-52.0), 17 (-35.1), 26 (-7.7) and 4 (-6.3). No die left a flop set.
- Everything drawn (the bias, the sixteen units, the up source and the pfd): DP - L0 spreads by
  237.2 ps at tt (-433.6 to +566.5 ps), 217.7 at ss (-224.7 to +541.6) and 217.8 at ff (-468.2 to
  +662.0), against W8's -559.1 to +585.4, -391.1 to +505.3 and -569.2 to +745.0 ps with the 2-fin
  cell; inside 0 to +270 ps 12 of 29 dies at tt, 14 of 29 at ss, 12 of 26 at ff. DP - Tup x L0/Tup
  spreads by 59.1, 58.3 and 51.8 ps only (-61.7 to +219.3, -39.6 to +214.2, -97.2 to +178.9): the
  decision point follows each die's Tup, and what is left between DP and L0 is the up source
  against the units (L0 from 40.5 to 1436.8 ps at tt; pending pump_matching), which no replica
  follows. Dies without figures: seed 21 at every corner (L0 3241.9, 2318.5 and 2912.1 ps, beyond
  the deck's reach, as in W8); at ff seed 15 (L0 2.7 ps, below it), seed 20 (its bisection read
  bb = 0 at every d, its lock decks stopped on 'Timestep too small' at node xbias.vn, from gmin
  stepping's point and from uic) and seed 29 (its deck stopped the same way at 19.7 ns and from
  uic at 15.8 ns); W8 at ff had seeds 5, 15, 20 and 21 without figures. No measured die left a flop set.
- Not run: the baseline (2-fin cell) with everything drawn in this driver (W8's
  table stands for it), the loop, step, model and power benches with this cell (the model bench's noise estimate copies the single device Nd5 by name and stops without it; benches/model/noise.tcl needs the mesh copied), the noise of the
  reset path, the decision point over the control window.

- Not in the cells: the pfd's own share (DP - L0 one sigma 42 to 53 ps with the pfd alone drawn)
  is the smaller one: with everything drawn the decision point follows each die's Tup, and Tup
  and L0 follow the bias's reference current, which the starved devices mirror from vbd (Tup one
  sigma 194 to 267 ps with everything drawn); no replica removes that, and the SDC's phase
  budgets at 3 sigma of L0 need it removed first. The meshes cost 98 transistors (the loop deck
  428 to 655 with the pump drawn for matching), so they wait for the bias's reference, drawn so
  that Tup does not hang on its current. The cell and its comment were kept on a development
  branch that did not land on main (the driver, benches/dev/pfd_dies.tcl, is on main since
  section 4's commit 7961e44); the figures of the cell with the meshes stand as those development
  runs', not as the design's.

## 4. The reset delay and the replica as static chains of identical stages: on a development copy, not in the cells (2026-12-21)

- Why: with the meshes (section 3) the two paths still followed vbd, and each ended in a slow ramp
  into an inverter's threshold (15 mV on some 0.7 mV/ps is about 20 ps a path). A chain of fast
  stages shares its mismatch over every stage and leaves no slow ramp and no floating node.
- Built (the repository's branch wt-pfd2, commit 7961e44, xschem/cells/pfd.sch): a stage is an
  inverter of 1-fin pmos_slvt and nmos_slvt (20 nm) loading the gate of an 8-fin, 200 nm
  nmos_slvt whose drain, source and body sit on vss; the reset path dn to nad 12 stages, bb's
  replica en to nae 14 identical stages (en carries one stage's gate load, Nec0); the NANDs, clr,
  rst = NOR(clr, nad), Cdn, Cen and the TSPC as the cell has them. Nothing loads vbd (the port
  stays for the pin order); node dr is gone, so pfd_dr_hold has nothing left to hold, and the
  pulse ends by clr alone (nad turns back a whole chain after dn rises). The load was chosen by
  the ratio of a 12-stage chain's delay at ss to ff in scratch decks: 2 fF x cfac 2.9, an lvt
  gate 1.64, an slvt gate 1.57, the 8-fin 200 nm nmos gate 1.12 (its cause not separated). An odd
  replica (15 stages and one more inverter on bb) put DP - L0 at +13, +11 and 0 ps: the sampler
  then sees nae rise, whose edge differs from its fall by some 40 ps. 147 transistors in the pfd
  (81 today), 394 a die (328).
- The nominal die (`tclsh benches/dev/pfd_dies.tcl CORNER DIR`, the driver of section 3, -op
  gmin at tt; 10:47 to 10:50 UTC, schematic, the working tree of commit 0a6fa5f with this cell;
  icode 6, 4, 7):

  | | tt | ss | ff |
  |---|---|---|---|
  | Tup (ps) | 433.7 | 487.9 | 418.5 |
  | L0 (ps) | 482.1 | 544.4 | 485.4 |
  | DP (ps, bracket 10) | 535 | 585 | 515 |
  | DP - L0 (ps) | +52.9 | +40.6 | +29.6 |
  | rst width (ps) | 63.2 to 64.0 | 87.2 to 88.4 | 48.9 to 49.3 |
  | rst after the last flop's clear (ps) | 38.7 or more | 55.9 or more | 28.7 or more |

  Tup's ss to ff ratio 1.17 (the starved cell's 1.17 too: 535.1 and 456.4 ps); Tup stays 25 % or
  more above the slowest VCO period. The tt Tup is 90 ps shorter than today's (524.2 ps in the
  same driver, L0 580.4, DP - L0 +44.6): L0 / Tup is 1.112, 1.116 and 1.160 at tt, ss and ff, and
  an L0 under some 570 ps at ss (the logic's k budget at 3.5 GHz) caps the tt Tup near 455 ps.
- Over the 30 seeds (one sigma, min..max, ps; DP - kTup as in section 3):

  | corner | draws | dies | Tup | L0 | DP - L0 | DP - kTup | run (UTC) |
  |---|---|---|---|---|---|---|---|
  | tt | pfd only | 26 of 30 | 8.05 (409.6..447.5) | 8.83 (456.9..494.7) | 13.09 (+27.4..+73.0) | 13.4 | 10:50 to 11:29 |
  | ss | pfd only | 30 of 30 | 8.95 (461.1..503.9) | 10.21 (512.7..564.4) | 15.33 (+20.5..+77.7) | 15.1 | 10:55 to 11:26 |
  | ff | pfd only | 30 of 30 | 7.34 (395.6..431.9) | 9.60 (451.4..501.3) | 13.08 (+11.8..+67.6) | 12.3 | 11:30 to 11:44 |
  | tt | all drawn | 30 of 30 | 7.79 (409.6..447.5) | 37.2 (403.0..552.4) | 35.8 (-31.6..+112.6) | 13.1 | 11:26 to 11:49 |
  | ss | all drawn | 30 of 30 | 8.95 | 35.1 (476.6..613.5) | 35.7 (-31.0..+105.1) | 15.1 | 11:45 to 11:54 |
  | ff | all drawn | 30 of 30 | 7.34 | 44.8 (370.0..561.4) | 42.9 (-48.6..+137.7) | 12.3 | 11:56 to 12:04 |

  (the all-drawn runs on the pump of commit 0a6fa5f, N19 four 16-fin instances.) With everything
  drawn each seed's Tup is its pfd-only figure: the delay hangs on no pump or bias device. DP - L0
  falls from 217 to 237 ps (section 3, meshes, everything drawn) to 36 to 43 ps; what is left is
  the up source against the units (L0 37 to 45 ps), which no replica follows. No die left a flop
  set. Processor time a die at tt (the machine shared, some 30 % either way): the nominal deck 67.3
  s (today's cell 57.3 s side by side), a seed 44 s on the mean (today's 28 to 102 s, three seeds).
- Not solved: at tt with the pfd alone drawn seeds 9 and 29 stopped on 'Timestep too small' at an
  icode source's branch (vic3, as the driver's header says of tt), and seeds 19 and 22 crawled
  near 16.5 to 17 ns (the reference's fall in the first bisection comparison) and were stopped
  after 240 s of processor time each; the same four gave figures with everything drawn. Every tt
  die deck warns of a singular matrix at an internal drain or thermal node of one or two of the
  MOS loads, which carry no current (none at ss): the likely suspect, not shown. The noise
  estimate does not run on this cell (noise::pump copies Nd5 and Nd6 and reads dr): it would take
  the delay as twelve switching stages, as noise::edges takes the retimer's, and psd_bias would
  lose its delay share. Not run on it: the loop, step, model, power and noise benches; the cell
  between the corners; an edge during the reset pulse.
- Since (the branch wt-pfd2, commits 4b2433d to dd6c959, 2026-12-21 12:06 to 13:43 UTC, one deck
  at a time): the MOS loads are not what stops the tt decks: with the 26 loads as 2 fF capacitors
  seed 9 stops at 1.03 ps (vic2's branch) and seed 19 at 2.168 ns (vic3's); their singular-matrix
  warnings come only while the operating point is found (the kit's 1 mohm to the internal drain of
  a device at zero current). Seed 19's crawl at 16.525 ns: the icode sources' branch currents (some
  1.6 pA of gate current) jitter by 0.34 pA a point against ngspice's 1 pA abstol; each icode bit
  through 1 kohm (as the charge deck drives them; pfd_dies.tcl -icode_r, not in die.tcl) cures it:
  seeds 9, 19 and 22 ran to their ends (Tup 432.7, 444.7, 436.1 ps; seed 9 in 547 s, still crawling
  at 0 to 1 ns and 2.166 ns for a cause not found), seed 29 was stopped after 15 minutes. The noise
  bench on that branch takes the reset delay as its twelve stages (noise::delay_chain; each at
  mid-transition as noise::edges takes an edge): at tt its share of the jitter estimate 0.176 ps
  against the starved stage's 1.812 ps in W11, the bias's 0.195 against 1.115 ps (its delay share
  gone), on W11's transfers and dither (indicative; the model bench was not run on the chains).

## 5. The twelve-stage chain's lock point is too early for the charge law at 16+1/8 (2026-12-21)

- Run: the model bench at each corner on the twelve- and fourteen-stage chains of section 4 (the
  cells of commit ff78ba6: that pfd, the die decks' icode through 1 kohm, the pump of W12; `signoff
  sim signoff/deltatile.toml model --corner C --out DIR` in a development worktree, 16:42 to 17:04
  UTC, the three corners at once; schematic, the model fitted to it).
- Seen: at tt the jitter estimate 4.0769 ps, over jitter_stretch's 4 ps (W12: 3.9420): the reset
  delay's share fell as section 4 foresaw (0.1766 ps against 1.8123) and the bias's (0.1956
  against 1.1153), but the dither's rose from 2.0735 to 3.1433 ps (the model's time domain 0.2211
  ps without the dither, 3.1511 with it). frac_spur -40.448 dBc at tt (seed 30, word 0.9766;
  W12 -48.833), -38.472 at ss (W12 -44.93), -42.909 at ff (W12 -42.78): met against -35 dBc, under
  the -41 dBc aim at tt and ss. The other rows of the bench as in W12 (bw 4.25 to 7.87 MHz,
  peaking 0.64 dB at most, settle 876 ns at most, qn_suppression 36.0 dB or more).
- Cause: the lock point. The nominal die's L0 is 475.9 ps at tt (the charge deck; W12's cell
  549.3), 540.2 at ss and 488.2 at ff, below two VCO periods at 16+1/8 (498 ps at 4.0 GHz): where
  the residue and the dither put phi0 less than two periods ahead of the reference, phi1 comes
  after it, its units conduct nothing, that comparison's charge is not cancelled, and the charge
  law bends (the trim's bias of docs/failures/logic-trim-lms.md, its last section, and the dies of
  docs/failures/die-trim-low-lock-point.md). The twelve stages were chosen to keep L0 under the
  logic's k budget at ss (about 570 ps at 3.5 GHz, where the dither's second order moves phi0 by
  three periods); the jitter and the spur want it above two periods at the channel on every die.
- What it leaves: the chain needs some 16 stages (a development run on a tree that is not in the
  record, a commit that did not land on main: L0 625.5, 701.0 and 629.1 ps at tt, ss and ff on the
  nominal die), and that L0 fits the k budget only with the dither's span narrowed where the
  periods are long: the first order below N = 21 (the cold start of
  docs/failures/logic-trim-lms.md, its last section) moves phi0 by at most two periods of 333 ps
  or three of 190 ps.
- Fix (in the cells since commit b7359a1, with the cold start C3 merged beside it): the sixteen-
  and eighteen-stage chains. W14 (`.ci/run` on a clean clone of commit 40b59ba, 2026-12-21): jitter
  2.609 ps at tt; frac_spur -60.27, -48.73 and -45.25 dBc at tt, ss and ff; the die tables' L0
  534.3 to 712.1, 644.8 to 809.9 and 499.7 to 729.8 ps, every die at -35 dBc or below after its own
  trim; the flow's setup slack at the slow Liberty corner 14.44 ps on the budgets of L0 at three
  sigma (flow/deltatile_ctrl.sdc).
