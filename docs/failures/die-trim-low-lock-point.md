# The die table: a die's trim word far from exact where its lock point is low

**Seen.** In W12 (`.ci/run` on a clean clone of commit 8fd4245, 2026-12-21, the step bench's die
table) 15 of 30 dies at tt, 13 at ss and 22 at ff end their cold start more than 1 % from the
exact word, several of them with bb's decision point where the trim works on equal units (-50 to
+100 ps after L0 at tt in the model's reach study): tt seed 9 (decision point 50.5 ps after its
L0) +7.39 %, ss seed 9 (22.2 ps) +5.03 %; the worst tt seed 7 +12.25 % and ff seed 10 +19.23 % (at
the end stop). Every such word is above exact.

**Measured** (the model alone: figures.trimmed as the die table's _frac_spur_die_seed calls it,
on W12's step bench model_params.json at each corner with its die list, the band the bench
measured, dynamic matching on, the logic's dither seed; one process; 2026-12-21 13:10 to 13:40
UTC; scratch scripts, not kept). Every die run gives W12's word to the digit (tt 9 530, ss 9
522, tt 7 554, ff 10 584, tt 1 547, tt 13 527). One factor at a time, each die's own otherwise
(the word's error in %; the last column the share of comparisons with phi1 after the reference):

| die (L0 ps, DP - L0 ps) | as run | units equal | up ratio nominal | DP at L0 + Tv/2 | L0 nominal, DP - L0 kept | thermometer selection | phi1 after ref |
|---|---|---|---|---|---|---|---|
| tt 9 (384, +50) | +7.39 | +7.18 | +7.39 | +3.33 | +0.29 | +6.98 | 9.0 % |
| ss 9 (436, +22) | +5.03 | +4.83 | +5.23 | +1.41 | -0.60 | +4.23 | 5.2 % |
| tt 7 (334, +278) | +12.25 | +11.84 | +12.86 | +11.24 | +0.50 | +11.64 | 13.3 % |
| ff 10 (279, +158) | +19.23 | +19.03 | +19.23 | +21.88 | +1.88 | +19.43 | 19.2 % |
| tt 1 (377, +256) | +10.83 | +10.42 | +10.22 | +4.14 | -0.52 | +9.41 | 9.3 % |
| tt 13 (383, +106) | +6.78 | +6.37 | +6.37 | +3.33 | +0.70 | +5.97 | 9.1 % |

Dies with a high L0 end near exact as run (tt 2, L0 592 ps, +0.29 %; tt 25, 630 ps, -0.52 %; tt
21, 897 ps, +0.70 %). Two other dither seeds give tt 9 +9.8 and +10.0 %: the dither's scatter
(1 to 2 %) is far below the effect. Equal units and nominal L0 at tt, DP = L0 + 50 ps, L0 300 /
350 / 400 / 450 / 500 / 576 / 650 / 750 ps: +16.3 / +10.2 / +6.0 / +3.1 / +0.7 / +0.1 / +0.3 /
+0.5 %. With every die's L0 set to its corner's nominal (DP - L0 kept) the dies off by more than
1 % fall from 15 to 4 at tt, 13 to 3 at ss and 22 to 17 at ff (nominal L0 532 ps there; with L0
800 ps ff seeds 10, 6, 20, 8 and 29 end within 0.7 %).

**Cause.** The die's own lock point, not its units or the element selection. Under the
second-order dither the comparisons' timing t_ref - t_phi0 spans about L0 - 2 Tv to L0 + 3 Tv;
where it falls below g Tv (some 259 ps) phi1 comes after the reference, the phi1 units conduct
nothing, those comparisons are not cancelled, and the trim raises the word to make up. L0 follows
Tup (correlation 0.97 at every corner), and Tup follows the bias's reference current on each die
(L0 334 to 897 ps at tt). This is the bias of docs/failures/logic-trim-lms.md (about 1 % at the
nominal L0), multiplied on a low-L0 die.

**Fix, not built.** (1) A Tup that does not spread and a nominal L0 of some 500 ps or more at
16+1/64 (650 ps for no comparison with phi1 after the reference): the pfd's static chains
(docs/failures/pfd-die-mismatch.md, section 4: Tup one sigma 7 to 9 ps) at a longer delay than
their 434 ps at tt, which the logic's k budget (L0 under some 570 ps at 3.5 GHz) limits today, so
the constraints' budgets move with it (then pending sdc_die_budget, a row removed with W14, whose SDC takes L0 at three sigma of a whole die). (2) A pfd whose phi1 units still
conduct when phi1 comes after the reference (not modelled). (3) The first-order dither in the
cold start (docs/failures/logic-trim-lms.md, C3): tt 9 -0.31 %, tt 7 +0.29 %, tt 1 -0.52 %, ss 9
+0.20 %, tt 25 +0.50 %, but not ff 10 (+16.2 %, its L0 below Tv + g Tv), and tt 21 near the
update margin (632 updates). A regressor counted only where the dither's phase is at most 0 was
tried and not taken: it halves the bias on some dies and biases the good ones (tt 21 +3.74 %).
Then pending die_yield (a row removed with W14: every die of its die tables met -35 dBc after its own trim).

## Since (2026-12-21)

- Fixed in the cells and the logic: the pfd's reset delay and bb's replica as sixteen and eighteen
  static stages (L0 618.7, 701.0 and 629.1 ps on the nominal die at tt, ss and ff, and no longer
  following the bias's reference), and the trim's cold start C3 (the first-order dither below N =
  21, whose timings reach only L0 - Tv; the gear by updates over 1048575 comparisons). W14 (`.ci/run`
  on a clean clone of commit 40b59ba): the step bench's die tables give every die's word within
  1 % of exact at every corner (-0.76 to +0.86 % at tt, -0.55 to +0.86 % at ss, -0.91 to +0.50 % at
  ff), all 30 dies a corner at -35 dBc or below after their own trim (frac_spur_die_dbc -41.007,
  -40.298 and -43.152 dBc), against W12's 15, 13 and 22 dies off exact by more than 1 %.
