# The die table: a die's trim word far from exact where its lock point is low

**Symptom.** In W12 (the record of runs; commit 8fd4245; the step bench's die table) 15 of 30 dies
at tt, 13 at ss and 22 at ff ended their cold start more than 1 % from the exact word, several with
bb's decision point where the trim works on equal units: tt seed 9 (decision point 50.5 ps after
its L0) +7.39 %, ss seed 9 (22.2 ps) +5.03 %; the worst tt seed 7 +12.25 % and ff seed 10 +19.23 %
(at the end stop). Every such word is above exact.

**Measured** (the model alone, figures.trimmed on W12's step bench model_params.json and die list;
a development run of 2026-12-21 13:10 to 13:40 UTC on commit 042f1ae, model; every die gives W12's
word to the digit), one factor at a time, the word's error in %: tt 9 (L0 384 ps) as run +7.39,
units equal +7.18, up ratio nominal +7.39, DP at L0 + Tv/2 +3.33, L0 nominal (DP less L0 kept)
+0.29, 9.0 % of its comparisons with phi1 after the reference; ss 9 (436 ps) +5.03 and +1.41 and
-0.60, 5.2 %; tt 7 (334 ps) +12.25, L0 nominal +0.50, 13.3 %; ff 10 (279 ps) +19.23, +1.88, 19.2 %.
A die with a high L0 ends near exact (tt 2, 592 ps, +0.29 %); other dither seeds give tt 9 +9.8 and
+10.0 %. Equal units, nominal L0 at tt, DP = L0 + 50 ps, L0 300 / 350 / 400 / 450 / 500 / 576 /
650 ps: +16.3 / +10.2 / +6.0 / +3.1 / +0.7 / +0.1 / +0.3 %. With every die's L0 at its corner's
nominal the dies off by more than 1 % fall from 15 to 4 at tt, 13 to 3 at ss, 22 to 17 at ff.

**Cause.** The die's own lock point, not its units or the element selection. Under the
second-order dither the comparisons' timing spans about L0 - 2 Tv to L0 + 3 Tv; where it falls
below g Tv (some 259 ps) phi1 comes after the reference, the phi1 units conduct nothing, those
comparisons are not cancelled, and the trim raises the word to make up. L0 follows Tup
(correlation 0.97), and Tup followed the bias's reference current on each die (L0 334 to 897 ps at
tt). This is the bias of docs/failures/logic-trim-lms.md (about 1 % at the nominal L0), multiplied
on a low-L0 die.

**Fix.** (1) A Tup that does not spread and a nominal L0 of some 500 ps or more: the pfd's static
chains (docs/failures/pfd-die-mismatch.md, section 4: Tup one sigma 7 to 9 ps), sixteen and
eighteen stages (L0 618.7, 701.0 and 629.1 ps on the nominal die at tt, ss and ff), within the
logic's k budget once the SDC takes L0 at three sigma of a whole die. (2) The first-order dither in
the cold start (docs/failures/logic-trim-lms.md, C3; in the model tt 9 -0.31 %, tt 7 +0.29 %, tt
1 -0.52 %, ss 9 +0.20 %, but not ff 10, +16.2 %, its L0 below Tv + g Tv). A regressor counted only
where the dither's phase is at most 0 was tried and not taken (tt 21 +3.74 %). A pfd whose phi1
units conduct when phi1 comes after the reference was not modelled.

**Run.** W14 (the record of runs; commit 40b59ba): the step bench's die tables give every die's
word within 1 % of exact at every corner (-0.76 to +0.86 % at tt, -0.55 to +0.86 % at ss, -0.91 to
+0.50 % at ff), all 30 dies a corner at -35 dBc or below after their own trim (frac_spur_die_dbc
-41.007, -40.298 and -43.152 dBc).
