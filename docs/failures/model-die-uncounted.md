# The die table left out its worst dies

**Symptom.** The die table (every transistor of the bias, the sixteen units, the up source and the
pfd drawn per seed, 30 seeds) drew each die's charge line through comparisons at t_ref - t_phi0 =
350 and 1000 ps and its bisection's near bb's decision point, and refused a die whose lock point L0
lay outside them: 13 of 30 at tt, 11 at ss and 20 at ff in W7. frac_spur_die_dbc was the worst
spur of the rest: the dies whose lock point moved furthest, the worst ones, were not in it.

**Cause.** The up source's spread (46 to 70 % one sigma against sixteen units then, pending
pump_matching) moves L0 = (Iup Tup + qfix) / (16 Iu) over the whole reference period and beyond,
while the line's comparisons stood still. Below Tv phi1 comes after the reference and the reset
waits for it: the charge's slope changes there, so a line drawn above Tv and extrapolated misses
the lock point (seed 15 at tt: 16.6 ps from the line, 39.9 ps from comparisons at 20 and 100 ps).

**Fix.** (benches/model/die.tcl) A die whose lock point lies outside its line's comparisons runs a
lock deck of its own: one settling comparison and two 40 ps either side of the line's estimate,
held inside 20 to 1800 ps, at most three such decks. A die whose lock point lies beyond that range,
whose lock deck fails, whose PFD leaves a flop set or whose decision point the bisection cannot
reach is a failed die, named with its cause (its reason in the bench's own words, die::plain, the
ngspice message left in the deck's log, since signoff reads such messages as the run's errors).
model/figures.py counts every die: frac_spur_die_dbc is left unmeasured when any die failed, and
die_yield counts the dies at -35 dBc or below after their own trim. The die table moved from the
bench `model` to `step`, which runs at every corner and which no planted fault reruns; `model`
keeps the nominal die alone for bb_offset_s (the trim's spur moves by some 10 dB between 10 and
20 ps of it: docs/failures/pump-mismatch-spread.md; a bisection read to 10 ps, not a sweep).

**Run.** A development run of 2026-12-20 22:45 to 23:53 UTC on commit bb155de, its working tree
uncommitted, schematic and model (MODEL_DIE_JOBS=1, MODEL_FIG_JOBS=1). Before the change (the
model bench at tt and ss): 17 and 19 of 30 dies measured, frac_spur_die_dbc -21.70 dBc (seed 9,
word +9.38 %) and -25.18 dBc. With it, the step bench: at tt 29 of 30 measured (12 through lock
decks, L0 42.0 to 1593.6 ps), seed 21 out of range (L0 4105.0 ps), so frac_spur_die_dbc
unmeasured (the worst of the 29 -10.66 dBc at seed 15, DP_FAIL), die_yield 10, die_cpu_s 774.6,
the bench 2139.1 s of processor time; at ss 29 of 30, die_yield 13; at ff 26 of 30 (seeds 15 and
20 failed in their lock decks at node xbias.vn), die_yield 6, the bench 2746.4 s. The model bench
kept its rows (frac_spur_dbc -40.604 at tt, bb_offset_ps 65.91 from the nominal die alone).
die_settling_left_ps read 10.75 ps at tt and 70.59 ps at ff (seed 24): their decision points lie
below Tv, where the up pulse follows phi1, so there it is not what is left of the settling. Then
W8 (the record of runs; commit a2a9dae, which holds the change).
