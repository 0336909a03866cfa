# The record of runs

The runs whose figures the project's documents give, with their commits, dates, verdicts and
costs. The figures that stand for each row of the specification are the results table of the
[front page](../README.md#results), from W30; how the design works, with the development runs'
figures beside the parts they describe, is in [How deltatile works](design.md). Paths in the text
are from the project's root.

## The runs by name

A run's name gives its kind: CI*n* a run of CI (`.ci/run`: the project's tests, then `signoff run
signoff/deltatile.toml`, whole), W*n* a whole run of the benches (W7 a whole signoff run, W8 to
W23 whole `.ci/run`s, W1 and W2 the wire-load sweeps), R*n* a run of the release check, F*n* a
development run of the flow, L*n* a run of the logic bench, T*n* a development run of one bench or
a few. The results table's run is W30. Two runs carry the name T1: the
tuning curves' run of 2026-12-19 and a loop bench run of 2026-12-20. A cell with a dash is not
given in this record.

| Run | What | Commit | When (UTC) | Where |
|---|---|---|---|---|
| CI1 | `.ci/run` on a clean clone, SIGNOFF OPEN, faults 3 of 3; the front page's results then | 9facea8 | 2026-12-19, signoff from 09:31 | failure notes (docs/failures/model-step-start-drift.md, pump-mismatch-spread.md, model-frac-spur.md) |
| CI2 | `.ci/run` on a clean clone; its spec figures CI3's, its faults group failed (the model bench stopped on the swapped filter) | 985b6e1 | 2026-12-19 from 14:07 | docs/failures/model-fastlock-r1-first-order.md |
| CI3 | `.ci/run`, 8 cores, every bench at once, SIGNOFF OPEN, faults 3 of 3 | 23d0a59 | 2026-12-19 14:43 to 15:25 | [What a run costs](#what-a-run-costs), [the planted faults](#the-planted-faults) |
| CI4 | `.ci/run`; its whole signoff run at 0.15 fF is the wire-load report's base | d778707 | signoff run 2026-12-19 18:23:26 to 19:51:24 | [What a run costs](#what-a-run-costs), [the wire-load sweeps](#the-wire-load-sweeps-w1-and-w2) |
| CI6 | `.ci/run`, SIGNOFF OPEN with frac_spur pending | e85136f | 2026-12-20 01:39 to 03:02 | [W7](#w7-the-whole-signoff-run-of-the-earlier-results-table), [What a run costs](#what-a-run-costs) |
| W1 | the wire-load sweep, first | 380e31d | 2026-12-19 16:33 | [the wire-load sweeps](#the-wire-load-sweeps-w1-and-w2) |
| W2 | the wire-load sweep | 6dc993d | 2026-12-19 17:19 to 18:15 | [the wire-load sweeps](#the-wire-load-sweeps-w1-and-w2) |
| W7 | `make signoff`, whole, on a clean clone | a2d54d8 | 2026-12-20 14:37:29 to 16:07:04 | [W7](#w7-the-whole-signoff-run-of-the-earlier-results-table) |
| W8 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS | a2a9dae | 2026-12-21 00:34:48 to 01:30:25 (signoff) | [W8](#w8-the-run-before-the-pump-was-drawn-for-matching) |
| CI9 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, every test passed | a730316 | 2026-12-21 01:38 to 02:31 | [W8](#w8-the-run-before-the-pump-was-drawn-for-matching) |
| CI10 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, 901 tests passed | c5496d4 | 2026-12-21, 53.0 minutes | [W11](#w11-the-run-before-w12) |
| W9 | `.ci/run` under /usr/bin/time on a clean clone, the pump drawn for matching; stopped in its faults group | d879f43 | 2026-12-21 06:14 to 07:17 | [W11](#w11-the-run-before-w12) |
| W10 | `.ci/run` on a clean clone; stopped after 18 minutes (the loop bench's fault of W9 was in it) | 17ad17a | 2026-12-21 07:07 to 07:25 | [W11](#w11-the-run-before-w12) |
| W11 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS | eedb853 | 2026-12-21 07:17:39 to 08:37:55 (signoff) | [W11](#w11-the-run-before-w12) |
| W12 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS | 8fd4245 | 2026-12-21 11:32:19 to 13:01:47 (signoff) | [W12](#w12-the-run-before-w14) |
| W13 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, 934 tests passed; every figure W12's to the printed digit | 042f1ae | 2026-12-21 13:06:09 to 14:35:44 (signoff) | [W12](#w12-the-run-before-w14) |
| W14 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS | 40b59ba | 2026-12-21 18:29:03 to 20:00:05 (signoff) | [W14](#w14-the-run-before-w16) |
| W15 | `.ci/run` under /usr/bin/time on a clean clone; stopped by hand at 33 minutes (its loops starved) | 035f6b6 | 2026-12-22 02:06:57 to about 02:39:30 | [W16](#w16-the-run-before-w18) |
| W16 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, 57 minutes 27 s, 22,743 s of processor time | b570909 | 2026-12-22 02:40:03 to 03:37:21 (signoff) | [W16](#w16-the-run-before-w18) |
| W17 | `.ci/run` under /usr/bin/time on a clean clone of W16's documents' commit, SIGNOFF PASS, every test passed, 53 minutes 20 s, 21,732 s of processor time; every figure W16's | a25d27a | 2026-12-22 03:44:24 to 04:37:37 (signoff) | [W16](#w16-the-run-before-w18) |
| W18 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, 55 minutes 23 s, 21,715 s of processor time; the icode branches as a thermometer | c214c24 | 2026-12-22 07:44:05 to 08:39:20 (signoff) | [W18](#w18-the-run-before-w23) |
| W19 | `.ci/run` under /usr/bin/time on a clean clone of W18's documents' commit, SIGNOFF PASS, every test passed, 57 minutes 48 s, 22,936 s of processor time; every row's figure W18's | a622ddf | 2026-12-22 08:42:59 to 09:40:42 (signoff) | [W18](#w18-the-run-before-w23) |
| W20, W21 | `.ci/run` on clean clones of later documents' commits (W20's a commit that did not land, W21's 5291d97), both stopped unfinished by hand; no figure taken | 5291d97 (W21) | 2026-12-22 from 09:56 (W20) and 09:58 (W21) | - |
| T15 | the model bench at tt, ss and ff at once (`signoff sim signoff/deltatile.toml model --corner C --out build/p_C`), the main checkout, the cells with ok's pull-down and the die deck's cp held through 0.01 ohm, the machine otherwise idle; model/params_*.json are made from it | 53f6110 | 2026-12-22 13:24 to 13:37 | [W23](#w23-the-run-before-w24) |
| W22 | `.ci/run` under /usr/bin/time on a clean clone; spec 26 of 26 items passed, then stopped by hand in its faults group (the planted band fault's logic bench waited without a bound) | f95573f | 2026-12-22 13:39:39 to 14:39:08 | [W23](#w23-the-run-before-w24) |
| W23 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, 57 minutes 13 s, 22,252 s of processor time; the logic's crossings, retries and phase | 4d3c4e4 | 2026-12-22 14:39:24 to 15:36:31 (signoff) | [W23](#w23-the-run-before-w24) |
| W24 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, 1 hour 54 minutes 9 s, 47,014 s of processor time; the sequencer without its last holes, the crossings' capture registers and their model, the loop model's divider edge by edge, clk_div at the fastest ring | 9751896 | 2026-12-22 21:08:56 to 23:02:55 (signoff) | [W24](#w24-the-run-before-w26) |
| W25 | `.ci/run` under /usr/bin/time on a clean clone of W24's design with this record's documents, the machine to itself; the step bench at tt, ss and ff stopped at its 90 minutes (spec 26 of 27 in 5707 s, model_step unmeasured), faults 4 of 4, SIGNOFF FAIL, 1 hour 57 minutes 2 s, 47,536 s of processor time; the project's tests 1149 passed | 813481b | 2026-12-23 13:58 to 15:55 | signoff/pending ci_cost |
| W26 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF PASS, 1 hour 13 minutes 1 s, 29,659 s of processor time; the bias's reference of two threshold flavours, the code table from its generator over the fifteen points, the bandwidth rows at every crossing | 1ab2317 | 2026-12-23 19:30:34 to 20:43:29 (signoff) | [W26](#w26-the-run-before-w30) |
| T16 | `make tuning`'s two ring runs at tt, four points a band, one after the other, beside W26 (the tuning plot) | 647775e | 2026-12-23 19:33 to 19:39 | [the plots' runs](#the-plots-runs) |
| W27 | `.ci/run` under /usr/bin/time on a clean clone of W26's documents' commit (the datasheet, the plots and the tests mended after W26), SIGNOFF PASS (spec 30 of 30 in 3709 s, faults 4 of 4 in 768 s), every test passed (1188), 1 hour 14 minutes 44 s, 30,855 s of processor time; every row's figure W26's | 75d4833 | 2026-12-23 20:53:33 to 22:08:10 (signoff) | [W26](#w26-the-run-before-w30) |
| W28 | `.ci/run` under /usr/bin/time on a clean clone after the review's mends (model/pll.py refusing a crossing's other nulls, a comment of benches/model.tcl), SIGNOFF PASS (spec 30 of 30 in 3917 s, faults 4 of 4 in 741 s), 1191 tests passed, 1 failed (ds-design: the datasheet then made from W28), 1 hour 17 minutes 46 s, 32,551 s of processor time; every row's figure W26's | 627cffd | 2026-12-23 22:28:58 to 23:46:37 (signoff) | [the datasheet's run](#the-datasheets-run) |
| W29 | `.ci/run` under /usr/bin/time on a clean clone of the datasheet made from W28, SIGNOFF PASS (spec 30 of 30 in 3629 s, faults 4 of 4 in 639 s), every test passed (1192), 1 hour 11 minutes 18 s, 29,976 s of processor time; every row's figure W26's | f16e647 | 2026-12-23 23:54:39 to 2026-12-24 01:05:48 (signoff) | [W26](#w26-the-run-before-w30) |
| T17 | `make tuning`'s two ring runs at tt, four points a band, one after the other, beside W30 (the tuning plot) | 12b70cc | 2026-12-24 07:31 to 07:36 | [the plots' runs](#the-plots-runs) |
| W30 | `.ci/run` under /usr/bin/time on a clean clone, SIGNOFF OPEN (spec 30 of 31 in 3474 s, settle_hops pending; faults 4 of 4 in 685 s), 1206 tests passed, 2 failed (ds-design and the routed logic's picture, made from W30 after it), 1 hour 9 minutes 24 s, 28,377 s of processor time; the loop filter's C1 at 300 pF, R1 1 kohm, R5 800 ohm, the table 5 5 5 5 5 5 5 4, the project's row settle_hops over every 5 % hop within one band, the loop bench's 160 settling periods | 12b70cc | 2026-12-24 07:30:26 to 08:39:46 (signoff) | [W30](#w30-the-whole-run-of-the-results-table) |
| W31 | `.ci/run` under /usr/bin/time on a clean clone of W30's documents' commit (the datasheet, plots and documents made from W30; the lpf cell's and the loop bench's comments mended), SIGNOFF OPEN (spec 30 of 31 in 4286 s, settle_hops pending; faults 4 of 4 in 711 s), 1207 tests passed, 1 failed (ds-design: the datasheet then made from W31), 1 hour 23 minutes 25 s, 33,958 s of processor time; every row's figure W30's (their values.csv the same) | 784fd93 | 2026-12-24 08:47:40 to 10:10:59 (signoff) | [the datasheet's run](#the-datasheets-run) |
| W32 | `.ci/run` under /usr/bin/time on a clean clone of W31's datasheet's commit: its project's tests 1208 passed, 0 failed; cut off before signoff's verdict (the machine was shut down), its build lost: no figure of it stands | e24ba19 | 2026-12-24 from 10:13 | - |
| W33 | `.ci/run` under /usr/bin/time on a clean clone of the datasheet generator's change (the settle row's status over every hop within one band), shared/ beside it without write bits, empty HOME, CI=true: SIGNOFF OPEN (spec 30 of 31 in 4602 s, settle_hops pending; faults 4 of 4 in 750 s), 1209 tests passed, 0 failed, exit 0, 1 hour 29 minutes 33 s, 34,143 s of processor time (user 33,904.1 s, system 239.1 s); every row's figure W30's | dd066a1 | 2026-12-24 11:34:17 to 13:03:30 (signoff) | [the datasheet's run](#the-datasheets-run) |
| T13 | `make tuning`'s two ring runs at tt, four points a band, side by side, on the cells with the thermometer (the tuning plot) | fa7fdf6 | 2026-12-22 06:16 to 06:26 | [the plots' runs](#the-plots-runs) |
| T14 | the model bench at tt and ss at once, then ff (`signoff sim signoff/deltatile.toml model --corner C --out build/dev_model_C`), the main checkout with the thermometer's cells (committed as ff05f9a during the runs, the bias cell's comment alone changing), the machine shared; model/params_*.json are made from them | ff05f9a | 2026-12-22 05:35 to 05:44 (tt, ss), 05:52 to 05:59 (ff) | [W18](#w18-the-run-before-w23) |
| T10, T11, T12 | the model bench at ss, then at tt and ff at once (`signoff sim signoff/deltatile.toml model --corner C --out build/dev/model_C`), the machine shared; model/params_*.json are made from them | c50265f (ss), f6bc0ca (tt, ff) | 2026-12-22 01:41 to 01:44 (ss), 01:58 to 02:04 | [W16](#w16-the-run-before-w18) |
| T2 | `make tuning` at tt, four points a band | eedb853 | 2026-12-21 07:44 to 07:53 | [the plots' runs](#the-plots-runs) |
| T3 | `make tuning`'s two ring runs at tt, four points a band, side by side (the tuning plot until T9) | 3f6d016 | 2026-12-21 15:13 to 15:20 | [the plots' runs](#the-plots-runs) |
| T9 | `make tuning`'s two ring runs at tt, four points a band, side by side | 25504a7 | 2026-12-21 20:53 to 20:58 | [the plots' runs](#the-plots-runs) |
| T4 | the model bench at tt, ss and ff at once, the pfd's twelve-stage chains | ff78ba6 | 2026-12-21 16:42 to 17:04 | [the development runs T4 to T8](#the-development-runs-t4-to-t8) |
| T5 | the model bench at tt, ss and ff at once, the pfd's sixteen-stage chains | ff78ba6 with the pfd of a development commit not on main | 2026-12-21 17:04 to 17:27 | [the development runs T4 to T8](#the-development-runs-t4-to-t8) |
| T6 | the loop bench at tt, ss and ff and the step bench at tt, at once, on T5's cells | ff78ba6 with the pfd of a development commit not on main | 2026-12-21 17:28 to 18:18 | [the development runs T4 to T8](#the-development-runs-t4-to-t8) |
| T7 | the pfd_dies driver at ss, then ff, every device drawn, 30 seeds, on T5's cells | ff78ba6 with the pfd of a development commit not on main | 2026-12-21 17:28 to 18:02 | [the development runs T4 to T8](#the-development-runs-t4-to-t8) |
| T8 | the flow, logic and model benches at tt at once: the cells of T5, the cold start C3, the SDC's budgets | 2da1f51 | 2026-12-21 18:11 to 18:39 | [the development runs T4 to T8](#the-development-runs-t4-to-t8) |
| R1, R2, R3 | the release check | e85136f, 422fe76, 39e4ed7 | 2026-12-20 01:39, 03:19, 07:25 | [the release check](#the-release-check-r1-to-r3) |
| F3 | the flow, development run | - | 2026-12-20 01:11 | [What a run costs](#what-a-run-costs); [the logic's layout](design.md#the-logics-layout-figures) |
| L1 | the logic bench, `signoff sim signoff/deltatile.toml logic` | - | ended 2026-12-20 00:13 | [What a run costs](#what-a-run-costs); [the logic's crossings](design.md#crossings-between-the-logics-edges) |
| L2 | the logic bench, `SIGNOFF_DIR=build/logic_tt2 tclsh benches/logic.tcl --jobs 2`, on the cold start C3: failures 0, 3 listed misses, 17 cases, trim_lo +0.70 % (its listed check passed) | 1335cc3 | 2026-12-21 17:17:37 to 17:36:17 | docs/failures/logic-trim-lms.md |
| T1 | `make tuning` at tt, four points a band | 60f0fc7 | 2026-12-19 12:17 to 12:24 | [the plots' runs](#the-plots-runs) |
| T1 | the loop bench at tt on the logic with its crossings registered | - | 2026-12-20, ended 00:47 | [the logic's crossings](design.md#crossings-between-the-logics-edges) |

## W30: the whole run of the results table

Every figure in the front page's table comes from **W30**: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit 12b70cc with shared/ beside it (without
write bits), an empty HOME and CI=true, the machine to itself but for T17 (07:31 to 07:36 UTC, two
ring runs). signoff ran from 2026-12-24 07:30:26 to 08:39:46 UTC: **SIGNOFF OPEN**; spec 30 of 31 items in 3474
s (the specification's rows and the project's own flow_setup_slow_margin, +79.86 ps,
bw_low_range, bw_high_range and peaking_range at the twelve crossings, and settle_hops, unmet at
tt and ff and listed in signoff/pending), faults 4 of 4 in 685 s (each caught: logic_band_compare 215 failed checks, lpf_caps_swapped jitter 26.22 ps and peaking 39.90 dB at tt, outbuf_half_pullup duty_low 40.89 % at ss, sdc_ratio_ref_clock at an output). The project's tests, run beside it: 1206
passed, 2 failed (ds-design and the routed logic's picture, made from W30 in the commits after it).
/usr/bin/time: 1:09:24 of wall time, user 28,208.16 s, system 168.58 s (28,377 s), 681 % of one
core, the largest resident set 3.8 GB; .ci/run exited 2 for those tests. The loop benches at 160
settling periods took 2843, 2576 and 3135 s of processor time at tt, ss and ff; the step benches
2320, 2238 and 2453 s.

What changed since W26 (1ab2317): the loop filter (xschem/cells/lpf.sch) R1 1 kohm, C1 300 pF, R5
800 ohm (965 ohm, 800 pF, 230 ohm); the code table 5 5 5 5 5 5 5 4 (its generator over the fifteen
points); the model bench's settle_hops over every 5 % hop within one band, with the curve of every
band such a hop may use measured at the corners' own points (model/figures.py settle_hops,
benches/model.tcl hop_bands), the settle row's hop at the DAC-gain word 1 / dac_gain; the loop
bench's 160 settling periods and its first phase error asked 55, 62 and 59 ps; model/params_*.json
from the development runs of 2026-12-24 05:45 UTC on commit 7e8266a's tree (W30's model benches
wrote the same numbers); the datasheet's hop words and own rows' missing corners.

Figures (schematic; the model's where the row is the model's): lock_ppm 6.85886, 13.2109 and
5.53733 at tt, ss and ff from first phase errors of 54.46, 54.43 and 55.34 ps; ref_spur -44.7717,
-47.9356, -39.8447 dBc; model_step 5.433, 0.765, 3.857 %; bw 4.6927 to 6.3085 MHz at tt, 3.7158
to 6.6509 at ss, 4.5457 to 6.0629 at ff, and 3.4439 (ss, 0.735 V, 125 C) to 6.6136 MHz (ss, 0.665
V, 125 C) over the twelve crossings; peaking 1.1093, 1.0225, 1.5266 dB, at most 1.5483 at the
crossings (ff, 0.735 V, -40 C); settle 872, 868, 880 ns; settle_hops at ss 928 ns, at tt and ff no
figure (10 of 155 and 32 of 229 hops over 1 us, one at each not settled: band 6, 4.30 to 4.095 GHz
at tt; band 4, 4.20 to 4.00 GHz at ff); jitter 2.7418 ps at tt; frac_spur -47.813, -44.301,
-48.973 dBc; qn_suppression 36.199, 35.565, 36.033 dB; the mismatch deck at the channel's icode
(5 at every corner): one unit 9.06, 7.45, 10.57 %, the up source against sixteen units 6.18,
5.07, 7.09 %; the step bench's die tables 30 of 30 dies at every corner, frac_spur_die_dbc
-38.734, -38.002, -44.258 dBc; the logic bench 0 failures, 3 listed misses (dp_hi's two,
hop_across's across), 34 cases, 4 refused calibrations, 0 unknowns after reset; range_low 2.4827
GHz (ff, -40 C), range_high 7.4138 GHz (ss, 125 C), band_overlap 40.36 %; duty 46.64 and 52.731
%; power 0.7012 mW; the flow's slacks +79.86 and +51.38 ps (slow), +185.96 and +11.85 ps (fast),
no routing violation, the derate 5.000 %.

## W26: the run before W30

Every figure in the front page's table came from **W26**: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit 1ab2317 with shared/ beside it (without
write bits), an empty HOME and CI=true, the machine to itself but for T16 (19:33 to 19:39 UTC, two
ring runs). signoff ran from 2026-12-23 19:30:34 to 20:43:29 UTC: **SIGNOFF PASS**; spec 30 of 30
items in 3582 s (the specification's rows and the project's own flow_setup_slow_margin, +78.64 ps,
and bw_low_range, bw_high_range and peaking_range at the twelve crossings), faults 4 of 4 in 792 s
(each caught). The project's tests, run beside it: 1177 passed, 6 failed (ds-design and the routed
logic's picture, made from W26 in the commits after it; ds-6, reset-4, reset-6 and wireload-5,
whose expectations held the code table 6 7 8 6 6 5 4 3 or the sweep's plan without the crossings,
mended after it). /usr/bin/time: 1:13:01 of wall time, user 29,449.16 s, system 209.77 s (29,659
s), 676 % of one core, the largest resident set 3.7 GB; .ci/run exited 2 for those tests. The step
benches took 60 to 63 % of their 90 minutes; the twelve crossings 192 to 332 s of processor time
each (3,136 s). W27, `.ci/run` the same way on a clean clone of commit 75d4833 (the datasheet and
plots made from W26, the tests mended after it), 2026-12-23 20:53:33 to 22:08:10 UTC: SIGNOFF PASS,
spec 30 of 30 in 3709 s, faults 4 of 4 in 768 s, the project's tests 1188 passed and none failed,
.ci/run exit 0; 1:14:44 of wall time, user 30,633.0 s, system 221.5 s; every row's figure W26's to
the digit (their values.csv the same).

What changed since W24 (9751896): the bias's reference (xschem/cells/bias.sch) a beta multiplier of
two threshold flavours, nmos_rvt diodes against nmos_slvt 2 fins over 92 kohm x rfac (0.406,
0.422, 0.449 uA at -40, 25, 125 C, tt), where the PTAT pair gave 0.363, 0.464, 0.628; the code
table 5 6 6 5 5 5 6 5 (its generator over the corners' own points and the ten other crossings,
model/params_range/); the project's rows bw_low_range, bw_high_range and peaking_range, with the
model bench at a crossing measuring the window, the codes' DC law, the ring and the filter alone;
the logic bench's band checks tagged, cold and hop_across listed at their ties (pending
logic_band_ties); model/params_*.json from the development runs of 18:47 UTC on this design.

Figures (schematic; the model's where the row is the model's): lock_ppm 18.7362, 17.5916 and
0.427022 at tt, ss and ff from first phase errors of 54.24, 51.96 and 56.26 ps; ref_spur -44.9131,
-47.1049, -38.5325 dBc; model_step 4.778, 0.852, 2.778 %; bw 4.2983 to 6.9929 MHz at tt, 4.0966
to 7.4384 at ss, 3.975 to 5.4598 at ff, and 3.7749 (ss, 0.735 V, 125 C) to 7.3902 MHz (ss, 0.665
V, 125 C) over the twelve crossings; peaking 0.4709, 0.382, 0.6795 dB, at most 0.6907 at the
crossings; settle 880, 876, 880 ns; jitter 2.7359 ps at tt; frac_spur -48.365, -43.977, -48.451
dBc; qn_suppression 36.197, 36.107, 35.825 dB; the mismatch deck at the channel's icode (5, 6, 6):
one unit 9.06, 6.73, 9.46 %, the up source against sixteen units 6.18, 4.53, 6.30 %, the seeds'
mean unit current 36.0, 25.8, 43.2 %; the step bench's die tables 30 of 30 dies measured at every
corner, frac_spur_die_dbc -41.399, -38.958, -41.110 dBc (one die at ss off 1 %); the logic bench 0 failures, 4 listed misses (dp_hi's two,
cold's band_tie, hop_across's across), 34 cases, 4 refused calibrations, 0 unknowns after reset;
range_low 2.4827 GHz (ff, -40 C), range_high 7.4138 GHz (ss, 125 C), band_overlap 40.36 %; duty
46.64 and 52.731 %; power 0.703 mW; the flow's slacks +78.64 and +48.08 ps (slow), +186.38 and
+11.06 ps (fast), no routing violation, the derate 5.000 %.

## W24: the run before W26

W24: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit 9751896 with shared/ beside it (without
write bits), an empty HOME and CI=true, the machine to itself but for a scratch comparison of
the loop deck's first 40 ns on this logic and W23's (two ngspice runs at niceness 19, 22:28 to
22:35 UTC: 233.6 and 226.6 s of processor time, 9494 timepoints each; the logic does not slow
the loop deck). signoff ran from 2026-12-22 21:08:56 to 23:02:55 UTC: **SIGNOFF PASS**; spec 27 of 27
items in 5509 s (the specification's rows and the project's own flow_setup_slow_margin, +76.87
ps), faults 4 of 4 in 1291 s (each caught). The project's tests, run beside it: 1146 passed, 2
failed (ds-design and the routed logic's picture, made from W24 in the commit after 9751896).
/usr/bin/time: 1:54:09 of wall time, user 46,750.73 s, system 262.95 s (47,014 s), 686 % of one
core, the largest resident set 3.7 GB; .ci/run exited 2 for those tests. The step bench at ff
ended 137 s inside its 90 minutes (5263 s of wall time).

What changed since W23 (4d3c4e4): the sequencer without its last holes (rtl/seq.sv: a cold
start's word kept only when TRIM leaves to LOCKED after CONFIRM, refused on every other way out,
a loss of lock in CONFIRM at COLD_MAX and a restart in TRIM included; residue_mod takes the
trim's word only while the trim runs or when its last result was good, GAIN otherwise; losses of
lock in LOCKED counted in RETRY.LOSS against RETRY.MAX, then parked, the count cleared after
LOCK_HOLD = 16384 cycles locked; RESET waits, at most CROSS_WAIT = 64 cycles, until the phase
that frac_acc has taken reads 0; COLD_MAX and the counts checked at elaboration, the dead branch
gone); the crossings' capture registers a module of their own (rtl/cdc_capture.sv, eight
instances) and the logic bench's model of it (benches/logic/cdc_capture.sv: each bit changed
within 40 ps of the capturing edge taken old or new by a seeded draw); the trim's phase through a
second clk_div stage (phase_q), the model's twin one cycle later; frac_acc's sum in carry-save form
with the ratio chosen from its candidates; the SDC's clk_div_bs at the fastest ring of the
operating range (band 7 at the preset with N = 12 on the ff ring at 0.735 V and -40 C, 10.156
GHz: 1181 ps at every Liberty corner) and the capture-to-second-stage path held to 300 ps; the
project's row flow_setup_slow_margin (at least +50 ps, beside the specification's
flow_setup_slow); the logic bench's loop model with the divider edge by edge and the pfd's three
flops (benches/logic/loop_model.sv); the logic bench's cases cold_max, conf_refuse, conf_restart,
retry_raise, retry_zero, flap, tail_slip, band_n12 and pull_above, trim_slip on the product's own
path to TRIM, async_chan with 41 commits aimed at phi0 edges and at least 100 near captures, the
parked cases reading PARKED; tests/faults/chan_plain_register.patch with
tests/test_chan_cross_fault.tcl; tests/rtl/tb_frac_plain.sv; the failure notes cut to 40 lines,
each naming its run, and tests/test_record.py taking every run name.

Figures (schematic; the model's where the row is the model's): lock_ppm 18.0531, 17.9746 and
1.03518 at tt, ss and ff from first phase errors of 54.39, 51.80 and 57.49 ps; ref_spur -44.0064,
-47.1987, -37.9738 dBc; model_step 4.338, 0.763, 2.711 %; bw 4.4296 to 7.1211 MHz at tt, 4.2296
to 7.8514 at ss, 4.31 to 6.0033 at ff; peaking 0.4615, 0.4455, 0.6408 dB; settle 872, 868, 880
ns; jitter 2.61 ps at tt; frac_spur -45.223, -45.817, -45.48 dBc; qn_suppression 36.302, 36.403,
35.431 dB; the mismatch deck at the channel's icode: one unit 8.5, 6.8, 9.4 %, the up source
against sixteen units 5.6, 4.6, 6.0 %, the seeds' mean unit current 37.6, 23.7, 48.7 %; the step
bench's die tables 30 of 30 dies measured at every corner, frac_spur_die_dbc -40.374, -39.571,
-40.275 dBc, none off 1 %; the logic bench 0 failures, 2 listed misses (dp_hi), 34 cases, 4
refused calibrations, 0 unknowns after reset; range_low 2.4825 GHz (ff, -40 C), range_high
7.1981 GHz (ss, 125 C), band_overlap 32.85 %; duty 46.64 and 52.731 %; power 0.7014 mW; the
flow's slacks +76.87 and +54.04 ps (slow), +187.26 and +14.19 ps (fast), no routing violation,
the derate 5.000 %.

## W23: the run before W24

The front page's table came from **W23** until W24: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit 4d3c4e4 with shared/ beside it (without
write bits), an empty HOME and CI=true, the machine to itself (run folder build/signoff/deltatile
of that clone, not committed). signoff ran from 2026-12-22 14:39:24 to 15:36:31 UTC: **SIGNOFF PASS**;
spec 26 of 26 items in 2804 s, faults 4 of 4 in 622 s (each caught). The project's tests, run beside it: 1115 passed, 3 failed (ds-design and the routed logic's picture, made from W23 in the commit after 4d3c4e4, and test_record's run names, which found W22 cited before its row in this record: added with it).
/usr/bin/time: 57:12.67 of wall time, user 22,122.36 s, system 129.27 s (22,252 s), 648 % of one core, the largest resident set 3.7 GB; .ci/run exited 2 for those tests.

The front page's summary, in full: against W18 the logic survives its own sequences:

- **the trim's phase crossed whole**: the DAC-gain trim hands frac_acc its bounded dither phase,
  and frac_acc adds the difference from the phase it last took, so a missed, doubled or torn phi0
  edge heals at the next edge. The logic bench's case trim_slip (a cold start at 22+1/64 begun
  before pull-in, the sequencer's lock watch held by the bench, four kicks of vctrl): 113 slips and
  111 double edges of phi0, **0 of 1048576 comparisons paired wrongly, the word +0.30 % from
  exact** (W23's logic bench; the logic of W18 on the same case paired 1045637 wrongly and ended
  +11.20 % off, a development run of 2026-12-22 11:19 UTC);
- **the crossings, run in one case and one reset test** (no other state or phase run): a reset synchroniser on clk_div; the channel, N and F
  together, through a full handshake (a write of CHAN_F commits the staged CHAN_N); a channel
  outside 12..24 refused (STATUS.CHAN_REFUSED, the running channel kept); the residue, its phase
  and its correction sampled at any phase with why a torn word is harmless stated in
  rtl/deltatile_ctrl.sv. The logic bench's case async_chan (clk_div at its own frequency and a
  drifting phase through power-up, band search and a channel write): 445 divider edges against
  784 reference edges in band search, 20 within 100 ps of a reference edge, the divider's channel
  changed once and never to a word of neither channel, locked, 14 checks passed; the Icarus reset
  test with clk_div asynchronous (3717 ps): 0 edges with an unknown output bit, 0 with a ratio
  other than 16, 23 checks passed;
- **a way back from every stop**: TRIM only after a plain lock, lock watched in it (a loss
  restarts the cold start, twice, then TRIM_FAIL), and every failure retried RETRY.MAX times (3
  from reset) before the loop is parked; the cases retry_lock, retry_cold, retry_fail, park (which
  can't succeed and ends parked), refuse and chan_pair pass;
- **setup slack with margin**: the SDC made again from W18's die tables (phi0 769.7 ps ahead,
  730 ps of uncertainty, the outputs' -max 1580 and -min -888 ps), clk_div's own paths timed at
  band search's fastest rate on each Liberty corner's own process corner (a second clock on the
  port), the synchronisers declared; flow_setup_slow +83.29 ps;
- **the pump's start-up**: ok pulled down by an off 2-fin transistor (2.75 nA at tt), and the model
  bench checks the bias alone through a 1 us and a 100 us supply ramp and a dip to 0.3 V: each
  ends at 100.000 % of the operating current with under 2 pA of start-up current at tt, ss and ff;
  the pfd's notes give its blanking as measured (an edge is lost for 470 to 550 ps after a reset)
  and its dynamic flops' hold (28.3 ns at ff and 125 C, 14 times the 2 ns asked);
- **the record**: every commit and run named in signoff/pending, docs/ and model/ resolves in the
  repository (tests/test_record.py), the plots' tests fail on a plot of another run, and the die
  deck holds cp through 0.01 ohm (the nominal die at ff stalled with a source alone:
  docs/failures/model-die-cp-stall.md).

What changed since W18 (c214c24): the logic's crossings (a reset synchroniser on clk_div,
rtl/rst_sync.sv; the channel, N and F as one word, through a full handshake, rtl/chan_cross.sv;
CHAN_F's write commits the staged CHAN_N; a channel outside 12..24 refused, STATUS.CHAN_REFUSED),
the trim's dither phase handed to frac_acc whole (rtl/dac_trim.sv, rtl/frac_acc.sv, the model's
twin), the sequencer's retries (TRIM after a plain lock, lock watched in it, RETRY.MAX retries of
a failure, register RETRY), the status word's own copies of band and fast; the SDC made again
from W18's die tables with a second clock on clk_div at band search's fastest rate and the
synchronisers declared (flow/deltatile_ctrl.sdc), the flow's DONT_BUFFER_PORTS and setup margin
(flow/config.mk); the bias's ok pulled down (N34) and the model bench's start-up check of the bias
(benches/model/bias_start.tcl); the die deck's cp held through 0.01 ohm; model/params_*.json made
again from T15; the logic bench's cases trim_slip, async_chan, retry_lock, retry_cold,
retry_fail, park, refuse and chan_pair, and the Icarus reset test with an asynchronous clk_div.

Figures (schematic; the model's where the row is the model's; W22's spec group, on f95573f, gave
the same): lock_ppm 18.0531, 17.9746 and 1.03518 at tt, ss and ff from first phase errors of 54.39, 51.80 and 57.49 ps; ref_spur -44.0064, -47.1987, -37.9738 dBc; model_step 4.338, 0.763, 2.711 %; bw 4.4296 to 7.1211 MHz at tt, 4.2296 to 7.8514 at ss, 4.31 to 6.0033 at ff; peaking 0.4615, 0.4455, 0.6408 dB; settle 872, 868, 880 ns; jitter 2.61 ps at tt; frac_spur -55.362, -48.011, -47.68 dBc; qn_suppression 36.302, 36.403, 35.431 dB; the mismatch deck at the channel's icode: one unit 8.5, 6.8, 9.4 %, the up source against sixteen units 5.6, 4.6, 6.0 %, the seeds' mean unit current 37.6, 23.7, 48.7 %; the icode law's least step +0.33, +0.30, +0.34 LSB, none of 450 steps falling; the bias's start-up check 100.000 % of the operating current at the end of every case at every corner; the step bench's die tables 30 of 30 dies measured at every corner, frac_spur_die_dbc -38.780, -38.194, -41.817 dBc, the words -0.47 to +1.15 %, -0.87 to +1.15 %, -0.67 to +0.75 %, L0 506.6 to 692.3, 612.8 to 764.8, 454.7 to 701.5 ps; the logic bench 0 failures, 3 listed misses (dp_lo, dp_hi), 25 cases, 3 refused calibrations, 0 unknowns after reset, trim_slip 0 of 1048576 paired wrongly and +0.30 %; range_low 2.4825 GHz (ff, -40 C), range_high 7.1981 GHz (ss, 125 C), band_overlap 32.85 %; duty 46.64 and 52.731 %; power 0.7014 mW; the flow's slacks +83.29 and +57.59 ps (slow), +212.53 and +11.99 ps (fast).

W22, the same `.ci/run` on a clean clone of f95573f (the same design but the logic bench's case
retry_cold), signoff from 2026-12-22 13:39:39 UTC: spec 26 of 26 items passed in 2579 s, then its
faults group ran on: the planted band fault's logic bench sat in one Icarus run of retry_cold, a
wait for the trim's cold start with no bound (docs/failures/logic-retry-cold-unbounded-wait.md),
and the run was stopped by hand at 14:39:08 UTC; its tests 1116 passed, 2 failed (ds-design and the
routed logic's picture). Its spec figures are W23's.

## W18: the run before W23

W18 was the results table's run until W23: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit c214c24 with shared/ beside it (without
write bits), an empty HOME and CI=true, the machine to itself (run folder build/signoff/deltatile
of that clone, not committed). signoff ran from 2026-12-22 07:44:05 to 08:39:20 UTC: **SIGNOFF
PASS**; spec 26 of 26 items in 2767 s, faults 4 of 4 in 548 s (logic_band_compare: logic_bench 95;
sdc_ratio_ref_clock: the own check exited 1, a negative setup slack at an output;
outbuf_half_pullup: duty_low 40.893 % at ss; lpf_caps_swapped: jitter 53.0046 ps at tt). The
project's tests, run beside it: 1028 passed, 1 failed (ds-design, which asks for the datasheet to
be made from a whole run of the design: made from W18 in the commit after c214c24).
/usr/bin/time: 55:23.41 of wall time, user 21,585.67 s, system 129.79 s (21,715 s), 653 % of one
core, the largest resident set 3.8 GB. `.ci/run` exited 2 for that test.

What changed since W16 (b570909): the bias cell's icode branches, sixteen single branches steered
as a thermometer by a tree of 52 pass switches (44 transistors more than the binary switches;
docs/failures/pump-mismatch-spread.md, its fix; tests/test_bias_tree.py); the model
bench's icode law over the 30 seeds (benches/model/mismatch.tcl mismatch::law,
docs/failures/model-law-code-steps.md); model/params_*.json made again from T14; the review's
repairs of the parallel decks (one logic file a run of loopdeck::phase_steps, a failing model
bench ending its side runs); model/trim_reach.py over several dither seeds and the logic bench's
reasons for dp_lo and dp_hi (docs/failures/logic-trim-lms.md, its part on dp_lo and dp_hi). The 44 added
transistors move every later mismatch draw, so the spreads are of other draws than W16's.

Figures (schematic; the model's where the row is the model's): lock_ppm 17.9819, 17.9716 and
2.7023 at tt, ss and ff from first phase errors of 54.62, 51.79 and 57.62 ps (W16: 17.7324,
17.9529, 2.32102); ref_spur -44.0015, -47.2008, -37.9778 dBc; model_step 4.633, 0.767, 1.320 %;
bw 4.4296 to 7.1211 MHz at tt, 4.2296 to 7.8514 at ss, 4.31 to 6.0033 at ff; peaking 0.4615,
0.4455, 0.6408 dB; settle 872, 868, 880 ns; jitter 2.61 ps at tt; frac_spur -55.421, -48.083,
-45.488 dBc (W16: -60.274, -48.729, -45.254); qn_suppression 36.302, 36.403, 35.431 dB; the
model bench's mismatch deck at the channel's icode (5, 4, 7): one unit 8.5, 6.9, 9.4 %, the up
source against sixteen units 5.5, 4.5, 5.9 %, the seeds' mean unit current 37.7, 23.7, 48.9 %; the
icode law's least step +0.33, +0.30, +0.34 LSB, none of 450 steps falling; the step bench's die
tables 30 of 30 dies measured at every corner, frac_spur_die_dbc -40.372, -41.279, -44.077 dBc,
the words -0.67 to +0.95 %, -0.46 to +0.75 %, -0.67 to +0.54 % from exact, bb's decision point
less L0 -1.3 to +213.4, -9.9 to +151.7, -24.4 to +237.4 ps, L0 500.3 to 694.9, 621.5 to 783.1,
455.3 to 704.6 ps (pending sdc_l0_spread); the logic bench 0 failures, 3 listed misses (dp_lo
+1.75 %, dp_hi DP_FAIL at +3.37 %), 17 cases, 2 refused calibrations, 0 unknowns after reset; the
ring rows range_low 2.4825 GHz (ff, -40 C), range_high 7.1981 GHz (ss, 125 C), band_overlap
32.85 %; duty 46.64 and 52.731 %; power 0.7014 mW; the flow's slacks +14.44 and +62.21 ps (slow),
+199.45 and +16.24 ps (fast), the same as W16's (rtl/ and flow/ unchanged).

W19, `.ci/run` the same way on a clean clone of commit a622ddf (W18's datasheet, plots and these
documents; no design path changed), signoff 2026-12-22 08:42:59 to 09:40:42 UTC: **SIGNOFF PASS**,
spec 26 of 26 items in 2925 s, faults 4 of 4 in 537 s, the project's tests 1041 passed and 0
failed, `.ci/run` exit 0; /usr/bin/time 57:47.71 of wall time, user 22,801.23 s, system 134.41 s
(22,936 s), 661 % of one core; every row's value in its values.csv equal to W18's.

T14 (the model bench at tt, ss and ff on the thermometer's cells, the main checkout, the machine
shared with development drivers) gave every figure of the model rows that W18's model bench gave,
to the printed digit; model/params_*.json were made from it (model/make_params.py, their generated
lines).

## W16: the run before W18

The front page's table came from **W16** until W18: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit b570909 with shared/ beside it (without
write bits), an empty HOME and CI=true, the machine to itself (run folder build/signoff/deltatile
of that clone, not committed). signoff ran from 2026-12-22 02:40:03 to 03:37:21 UTC: **SIGNOFF
PASS**; spec 26 of 26 items in 2900 s, faults 4 of 4 in 537 s (logic_band_compare: logic_bench 95;
sdc_ratio_ref_clock: the own check exited 1, a negative setup slack at an output;
outbuf_half_pullup: duty_low 40.893 % at ss, 44.169 % at tt; lpf_caps_swapped: jitter 50.5618 ps
at tt). The project's tests, run beside it: 1004 passed, 1 failed (ds-design, which asks for the
datasheet to be made from a whole run of the design: made from W16 in the commit after b570909).
/usr/bin/time: 57:26.56 of wall time, user 22,609.64 s, system 133.77 s (22,743 s), 659 % of one
core, the largest resident set 3.7 GB. `.ci/run` exited 2 for that test.

What changed since W14 (40b59ba), none of it in the cells: the DAC-gain trim's cold starts of the
model in NumPy, stepped in lockstep over the 30 seeds or dies of a bench run (model/pll.py
Lockstep, model/dac_trim.py DacTrims; each die's word and flags the scalar twin's, bit for bit,
tests/test_lockstep.py); the logic bench's four full cold starts (trim_hi, trim_lo, dp_lo, dp_hi)
in Verilator from the same bench files, the other cases and the reset test in Icarus
(docs/failures/logic-verilator-cold-starts.md); the model and step benches' independent decks side
by side (benches/lib/deck.tcl deck::ngspice_all; the noise estimate's measurements beside the
fit at tt, the picked bands' curves at once, the step's two transients at once with the die table's
figures beside them), those side runs at niceness 10 and the model and step benches at 5
(docs/failures/ci-loops-starved.md); model/params_*.json made again from T10 to T12 (the same
numbers to the last digit; their generated lines name runs on main). Every row's figure is W14's to
the printed digit: lock_ppm 17.7324, 17.9529 and 2.32102 at tt, ss and ff from first phase errors
of 55.09, 52.03 and 58.66 ps; frac_spur -60.274, -48.729 and -45.254 dBc; jitter 2.6090 ps;
model_step 5.613, 0.739 and 3.180 %; the step bench's die tables 30 of 30 dies at -35 dBc or below
after their own trim at every corner, frac_spur_die_dbc -41.007, -40.298 and -43.152 dBc; the logic
bench 0 failures, 3 listed misses, 17 cases, 2 refused calibrations, 0 unknowns after reset; the
flow's slacks +14.44 and +62.21 ps (slow), +199.45 and +16.24 ps (fast).

W17, the same `.ci/run` on a clean clone of commit a25d27a (W16's datasheet, plots and documents;
no design path changed), signoff 2026-12-22 03:44:24 to 04:37:37 UTC: **SIGNOFF PASS**, the
project's tests 1005 passed and 0 failed, `.ci/run` exit 0; /usr/bin/time 53:20.38 of wall time,
user 21,596.71 s, system 134.90 s (21,732 s); every one of the 28 figures of its report.json
equal to W16's. Its loop deck at tt was the base of a development run on the thermometer's cost
(docs/failures/pump-mismatch-spread.md).

W15, the same `.ci/run` on a clean clone of 035f6b6 (the design of W16 less the priorities), was
stopped by hand at 33 minutes: with every process at one priority the three loops' transients had
52 % of a core each among some fourteen processes, on the way to a run of some 66 minutes; two
development loop decks of one core ran beside it for its first 21 minutes. No figure of W15 is
given.

## W14: the run before W16

The front page's table came from **W14** until W16: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit 40b59ba with shared/ beside it
(without write bits), an empty HOME and CI=true (run folder build/signoff/deltatile of that
clone, not committed). signoff ran from 2026-12-21 18:29:03 to 20:00:05 UTC: **SIGNOFF PASS**;
spec 26 of 26 items in 4300 s, faults 4 of 4 in 1161 s (logic_band_compare: logic_bench 95;
sdc_ratio_ref_clock: the own check exited 1, a negative setup slack at an output;
outbuf_half_pullup: duty_low 40.893 % at ss; lpf_caps_swapped: jitter 50.5618 ps at tt). The
project's tests, run beside it: 956 passed, 2 failed (ds-design, which asks for the datasheet to
be made from a whole run of the design, and the routed logic's picture, which records the hash of
rtl/ and flow/: both were made from W14 in the commits after 40b59ba). /usr/bin/time: 1:31:10 of
wall time, user 33,778.34 s, system 329.10 s (34,107 s), 623 % of one core, the largest resident
set 3.6 GB. `.ci/run` exited 2 for the two tests. A development process or two of one core (the
dither's phase on a branch) ran beside it for its last 40 minutes.

What changed since W12 (8fd4245): the pfd's reset delay and bb's replica are two chains of
sixteen and eighteen identical static stages (each a 1-fin slvt inverter loading an 8-fin 200 nm
nmos gate), which take nothing from the bias, in place of the starved stage on vbd and its replica;
the DAC-gain trim's cold start C3 (the gear by the count of updates, 1048575 comparisons, 4.19
ms, the first-order dither below N = 21, the word held with the dither off in lock there); the
SDC's phase budgets from L0 at three sigma of a whole die under that dither; model/params_*.json
from T5's model bench on these cells (W14's gives the same, to the last digit); the die decks
drive icode through 1 kohm; the loop and power benches share one check of the logic's codes at the
core's pins. Its rows against W12's: jitter 2.609 ps (3.942; no dither share at 16+1/8, the reset
delay's share 0.20 ps against 1.81); frac_spur -60.27, -48.73 and -45.25 dBc at tt, ss and ff
(-48.83, -44.93, -42.78); the step bench's die tables: every one of the 30 dies a corner measured
and at -35 dBc or below after its own trim (W12: 20, 25 and 13), frac_spur_die_dbc -41.007,
-40.298 and -43.152 dBc (-18.90, -25.95, -16.28), every die's word within 1 % of exact (-0.76 to
+0.86 %, -0.55 to +0.86 %, -0.91 to +0.50 %), L0 534.3 to 712.1, 644.8 to 809.9 and 499.7 to
729.8 ps, Tup 551.0 to 580.7, 619.1 to 651.7 and 533.8 to 562.5 ps, bb's decision point less L0
-37.9 to +167.5, -33.4 to +136.4 and -50.0 to +190.3 ps; lock_ppm 17.73, 17.95 and 2.32 (17.77,
17.76, 5.36) from first phase errors of 55.09, 52.03 and 58.66 ps; ref_spur -43.98, -47.19 and
-37.98 dBc (-45.10, -49.37, -40.68); model_step 5.61, 0.74 and 3.18 % (3.56, 0.58, 0.88); power
0.701 mW (0.690); flow setup slack at the slow Liberty corner 14.44 ps (103.37: k, band and icode
are now required 1597 ps before the reference, not 1524), hold 62.21, fast 199.45 and 16.24 ps;
the logic bench 0 failures, 3 listed misses (dp_lo's word +1.87 %, dp_hi DP_FAIL and its word
+3.28 %; trim_lo's listed check passes, +0.46 %). The ring and duty benches' cells are W12's, and so
are their figures.

## W12: the run before W14

The front page's table came from **W12** until W14: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit 8fd4245 with shared/ beside it
(without write bits), an empty HOME and CI=true (run folder build/signoff/deltatile of that
clone, not committed). Development runs of the pfd's die decks (three ngspice at a time,
benches/dev/pfd_dies.tcl) ran beside it for its first 38 minutes. signoff ran from 2026-12-21
11:32:19 to 13:01:47 UTC: **SIGNOFF PASS**; spec 26 of 26 items in 4214 s, faults 4 of 4 in
1143 s (logic_band_compare: logic_bench 92; sdc_ratio_ref_clock: the own check exited 1, a
negative setup slack at an output; outbuf_half_pullup: duty_low 40.893 % at ss;
lpf_caps_swapped: jitter 62.15 ps at tt). The project's tests, run beside it: 933 passed, 1
failed (ds-design, which asks for the datasheet to be made from a whole run of the design: it
was, from W12, in the commits after 8fd4245). /usr/bin/time: 1:29:37 of wall time, user
27,627.58 s, system 290.11 s (27,918 s), 519 % of one core, the largest resident set 6.7 GB.
`.ci/run` exited 2 for the one test.

**W13**, the same on a clean clone of commit 042f1ae (W12's datasheet, plots and documents; no
design path changed since 8fd4245), signoff 13:06:09 to 14:35:44 UTC: **SIGNOFF PASS**, spec 26
of 26 in 4302 s, faults 4 of 4 in 1072 s, every figure of report.json W12's to the printed digit;
the project's tests 934 passed, 0 failed; `.ci/run` exited 0; /usr/bin/time 1:29:47 of wall time,
30,678 s of processor time (user 30,379 s, system 299 s), with one or two development processes
of one core beside it throughout.

What changed since W11 (eedb853): the bias's pmos diode N19 is sixteen 4-fin instances (four
16-fin before); model/params_*.json come from W11's model bench; the loop decks' reset falls
after t = 0 and the power bench fails on a window that is not locked; the logic bench lists
trim_lo's word as a miss (its cold start ends 1.13 % below exact on W11's parameters). Its rows
against W11's: power 0.653 to 0.690 mW, now the locked loop's (band 6, icode 4, lock_ppm_window
145.76; W11's window was not locked); lock_tt 17.74 to 17.77 ppm (first phase error 53.71 ps),
lock_all ss 17.72 to 17.76, ff 2.37 to 5.36 ppm (53.63 ps; 56.67 before); ref_spur ff -40.67 to
-40.68 dBc; model_step 4.75 % (ff) to 3.56 % (tt); jitter 3.9415 to 3.942 ps; frac_spur ff
-41.03 to -42.78, tt -48.90 to -48.83, ss -44.88 to -44.93 dBc; the ring, duty, bandwidth,
peaking, settle, logic and flow figures are W11's to the printed digit. The model bench's 30
seeds (the table's icode, one sigma): one unit 7.75 / 6.20 / 8.67 % at tt / ss / ff, the up
source against sixteen units 6.73 / 5.24 / 8.16 %, the bias's mean unit current 38.2 / 24.1 /
49.6 % (the draws are new: the twelve added instances move every later draw). The step bench's die
table: every die measured at every corner (no die missing, one DP_FAIL at ff); 20, 25 and 13 of
30 within -35 dBc after their own trim (W11: 16, 24, 11); frac_spur_die_dbc -18.90 dBc at tt (seed
7, its word +12.25 % from exact), -25.95 at ss (seed 9, +5.03 %), -16.28 at ff (seed 10, +19.23 %,
at the trim's end stop); the decision point less L0 -179.0 to +514.6 ps at tt, -141.2 to +258.9 at
ss, -250.1 to +831.6 at ff; L0 334.0 to 896.8 ps at tt (Tup 303.9 to 774.0 ps). The loop bench's
sideband against the model's: tt -53.98 / -55.12, ss -57.13 / -58.74, ff -46.07 / -47.29 dBc.

## W11: the run before W12

The front page's table came from **W11** until W12: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit eedb853 with shared/ beside it
(without write bits), an empty HOME and CI=true (run folder build/signoff/deltatile of that
clone, not committed); W10 ran beside it for its first eight minutes. signoff ran from
2026-12-21 07:17:39 to 08:37:55 UTC: **SIGNOFF PASS**; spec 26 of 26 items in 3781 s, faults 4
of 4 in 1034 s (logic_band_compare: logic_bench 76; sdc_ratio_ref_clock: the own check exited 1,
ratio[0] -3672.98 ps against clk_ref; outbuf_half_pullup: duty_low 40.893 % at ss;
lpf_caps_swapped: jitter 62.05 ps at tt). The project's tests, run beside it: 913 passed, 1 failed
(ds-design, which asks for the datasheet to be made from a whole run of the design: it was, from
W11, in the commit after eedb853). /usr/bin/time: 1:20:26 of wall time, user 27,706.05 s, system
278.91 s (27,985 s), 579 % of one core, the largest resident set 6.8 GB. `.ci/run` exited 2 for
the one test.

The runs before it on the same cells. **W9** (commit d879f43, 06:14 UTC on) ran every spec bench:
jitter_ps read 59.8325 at tt, the ring's share 59.73 ps, a kick's own pulse through vdd/2 taken
for an edge of the ring (docs/failures/noise-isf-kick-glitch.md); the loop bench at tt stopped
after its transient, in the model's fit, on a band curve of two points (its own point 40 mV above
vctrl0 fell within 10 mV of the preset's); at ff it printed no lock_ppm, its first phase error
39.36 ps under the 50 ps asked. Its ring, duty, model (but jitter), step and the ss loop figures are
W11's to the printed digit; its power bench's window was locked (0.6895 mW, 142 ppm), W11's not
(the row power_cosim_start, met in W12). W9 was stopped in its faults group. **W10** (commit 17ad17a, the
noise bench's repair) was stopped after 18 minutes, since the loop bench's stop at tt was still
in it. **W11** (commit eedb853) adds the loop bench's two points of its own for the curve and a
first phase error of 59 ps asked at ff (56.67 ps measured).

Its rows against W8's, and why they moved: the pump drawn for matching moved the pump's window
(tt 0.149 to 0.554 V, 0.159 to 0.591 before; ss 0.189 to 0.471 V, 0.183 to 0.526), so range_high
7.580 to 7.193 GHz and band_overlap 41.50 to 32.64 % (ss, 125 C), and channel 16+1/64 from band 4
to band 5 at tt; frac_spur tt -40.60 to -48.90, ss -37.10 to -44.88, ff -42.43 to -41.03 dBc (the
units' spread 22.6 to 30.7 % before, 6.3 to 8.5 % now); bw_low 3.130 to 4.268 MHz, bw_high 7.706 to
7.895 MHz, peaking 0.72 to 0.64 dB, settle 900 to 880 ns; lock_tt 14.45 to 17.74 ppm (from 53.7 ps,
68.1 ps before), lock_all ss 18.21 to 17.72, ff 2.77 to 2.37 ppm; ref_spur ff -41.17 to -40.67 dBc;
model_step ff 5.92 to 4.75 %; jitter 3.99 to 3.94 ps. The duty, logic and flow figures are W8's.
The step bench's die table: every die measured at tt and ss (29 at ff), 16, 24 and 11 of 30 within
-35 dBc after their own trim (W8: 10, 13, 6).

## W8: the run before the pump was drawn for matching

The front page's table came from **W8** until W11: `.ci/run` (the project's tests beside
`signoff run signoff/deltatile.toml`, whole, then the pending list) run as
`/usr/bin/time -v bash .ci/run` on a clean clone of commit a2a9dae with shared/ beside it
(without write bits), an empty HOME and CI=true, the machine to itself (run folder
build/signoff/deltatile of that clone, not committed). signoff ran from 2026-12-21 00:34:48 to
01:30:25 UTC: **SIGNOFF PASS**; spec 26 of 26 items in 2623 s, faults 4 of 4 in 713 s
(logic_band_compare: logic_bench 76; sdc_ratio_ref_clock: the own check exited 1, ratio[0]
-3672.98 ps against clk_ref; outbuf_half_pullup: duty_low 40.889 % at ss; lpf_caps_swapped:
jitter 37.83 ps at tt). The project's tests, run beside it: 898 passed, 2 failed (ds-design and
the layout picture's hash, which ask for the datasheet and the picture to be made from a whole
run of the design: they were, from W8, in the commit after a2a9dae). /usr/bin/time: 55:45.75 of
wall time, user 20,461.28 s, system 236.87 s (20,698 s), 618 % of one core, the largest resident
set 6.8 GB. `.ci/run` exited 2 for the two tests.

Its rows against W7's, and why they moved: frac_spur ss -36.87 to -37.10, tt -41.77 to -40.60,
ff -44.24 to -42.43 dBc (the charge box's up pulse to phi1 + Tup', and the nominal die's decision
point from one die deck); jitter 3.87 to 3.99 ps (its dither 1.55 to 1.84 ps, the level from the
model's time domain); settle ff 904 to 900, tt 896 to 888 ns; the flow's slacks slow +112.95 to
+103.37 and +57.28 to +57.27 ps, fast +285.09 to +278.40 and +10.88 to +11.27 ps (placement
density 0.50); power 0.677 to 0.678 mW (one period of settling at a thirtieth of the VCO
period). The loop's, ring's, duty's, step's and the other model rows' figures are W7's to the
printed digit. The loop bench's sideband against the model's: tt -52.41 / -53.70, ss -56.57 /
-59.02, ff -47.57 / -47.74 dBc.

The die table (step bench), every die counted: 29 of 30 dies measured at tt and ss, 26 at ff
(seed 21 at every corner: its lock point 4105, 3265 and 4231 ps, beyond the die deck's 1800 ps;
at ff seed 5 below 20 ps, seeds 15 and 20 whose lock decks stopped); die_yield 10 (tt), 13 (ss),
6 (ff) of 30; frac_spur_die_dbc unmeasured at every corner; the worst measured die -10.66 dBc at
tt (seed 15, DP_FAIL), -14.61 at ss (seed 15), -13.85 at ff (seed 22, word +30.5 %); die_cpu_s
809.5, 723.8 and 1337.8 s. The logic bench's listed misses: dp_lo +1.24 %, dp_hi DP_FAIL (+4.29 %).

Every bench run's cost (`make costs`, scripts/run_costs.py, from the run's logs):

| Group | Bench | Point | Wall (s) | Processor (s) | Limit (min) | Share of limit |
|---|---|---|---|---|---|---|
| spec | step | ff_frac_16.125 | 2387 | 2720 | 60 | 66 % |
| spec | loop | ff_frac_16.125 | 2244 | 1844 | 60 | 62 % |
| spec | loop | tt_frac_16.125 | 2071 | 1660 | 60 | 58 % |
| spec | loop | ss_frac_16.125 | 1951 | 1557 | 60 | 54 % |
| spec | step | tt_frac_16.125 | 1848 | 2124 | 60 | 51 % |
| spec | step | ss_frac_16.125 | 1744 | 1979 | 60 | 48 % |
| spec | model | tt | 1050 | 1020 | 45 | 39 % |
| spec | power | tt_frac_24.0 | 951 | 763 | 30 | 53 % |
| spec | model | ff | 946 | 915 | 45 | 35 % |
| spec | flow | tt | 802 | 2236 | 90 | 15 % |
| spec | model | ss | 534 | 540 | 45 | 20 % |
| spec | logic | tt | 226 | 695 | 30 | 13 % |
| spec | duty | ff | 181 | 164 | 30 | 10 % |
| spec | duty | tt | 154 | 136 | 30 | 9 % |
| spec | duty | ss | 147 | 128 | 30 | 8 % |
| spec | ring | ss_temp_-40 | 109 | 96 | 20 | 9 % |
| spec | ring | ss_temp_125 | 109 | 97 | 20 | 9 % |
| spec | ring | tt_temp_125 | 94 | 83 | 20 | 8 % |
| spec | ring | tt_temp_-40 | 90 | 79 | 20 | 7 % |
| spec | ring | ff_temp_-40 | 89 | 79 | 20 | 7 % |
| spec | ring | ff_temp_125 | 83 | 74 | 20 | 7 % |
| fault logic_band_compare | logic | tt | 25 | 87 | 30 | 1 % |
| fault lpf_caps_swapped | model | tt | 711 | 819 | 45 | 26 % |
| fault outbuf_half_pullup | duty | ff | 179 | 179 | 30 | 10 % |
| fault outbuf_half_pullup | duty | tt | 156 | 156 | 30 | 9 % |
| fault outbuf_half_pullup | duty | ss | 151 | 151 | 30 | 8 % |
| fault sdc_ratio_ref_clock | `tclsh flow/port_check.tcl` | - | 33 | 33 | - | - |

Processor time of the spec runs: 18989 s.
Processor time of the fault logic_band_compare runs: 87 s.
Processor time of the fault lpf_caps_swapped runs: 819 s.
Processor time of the fault outbuf_half_pullup runs: 486 s.
Processor time of the fault sdc_ratio_ref_clock runs: 33 s.
Processor time of every bench run and check: 20414 s.

**CI9**, the same on a clean clone of commit a730316 (W8's design, with the datasheet and the
plots made from W8), 2026-12-21 01:38 to 02:31 UTC, the machine to itself: SIGNOFF PASS, spec 26
of 26 items in 2483 s, faults 4 of 4 in 642 s, the project's tests 901 passed and 0 failed,
`.ci/run` exit 0; /usr/bin/time: 52:13.77 of wall time, user 19,374.40 s and system 231.01 s
(19,605 s), 625 % of one core. Its longest runs: step ff 2283 s of wall time (63 % of its 60
minutes), loop ff 2162 s (60 %).

## W7: the whole signoff run of the earlier results table

The front page's table came from **W7** until W8: `make signoff` (signoff run signoff/deltatile.toml,
whole) on a clean clone of commit a2d54d8 with shared/ beside it (without write bits) and an
empty HOME, started 2026-12-20 14:37 UTC, the machine to itself (run folder
build/signoff/deltatile of that clone, not committed). Its spec group passed 26 of 27 items in
3811 s: every row of the specification met at every corner, and the one failing item was the
pending row deltatile:spec:frac_spur, under which nothing failed any more (signoff asks that
such a row be removed; it was, after the run). Its faults group caught all four
(1563 s; logic_band_compare: 76 failed checks; lpf_caps_swapped: jitter 37.47 ps at tt;
outbuf_half_pullup: duty_low 40.89 % at ss; sdc_ratio_ref_clock: setup_slack_slow_ps -3791.5 ps).
Its verdict was SIGNOFF FAIL (exit 1) for that one pending row. It ran 89.6 minutes of wall time
on 8 cores (14:37:29 to 16:07:04 UTC) and 35,850 s of processor time (user 35,481 s, system
368 s), against CI6's signoff run of 80.6 minutes and 29,384 s for the whole `.ci/run`: the die
table and the trim's cold starts of the model bench (the row ci_cost of signoff/pending then; it
was removed with W8 and again, met, with W16). CI on the commit that
carries these notes (the same design) is not in this record. The previous CI,
CI6 (commit e85136f, 2026-12-20 01:39 to 03:02 UTC), ended SIGNOFF OPEN with frac_spur pending
(-27.32 dBc at ff, -30.52 at tt, -36.46 at ss); between the two, the DAC-gain trim became a
sign-error LMS under a dither, the pfd's reset was repaired, and the model bench gained its die
table (docs/failures/model-frac-spur.md, its fourth attempt).

## The plots' runs

The tuning plot comes from T17: `make tuning`'s two ring runs at tt (-40 and 125 C, one after the
other), 2026-12-24 07:31 to 07:36 UTC, commit 12b70cc, the design of W30 (the pump's window sets
the curves' ends; the ring's cells are W26's, the filter not in its bench). The lock, step and
phase-noise plots are drawn from W30 (the step plot from the step bench at tt: `make plot-step`
takes the run's folder; the phase noise by scripts/plot_noise.py from W30's model bench at tt, its
noise_by_source.csv), and the routed logic's picture from W30's flow (`make plot-layout`; before
W30 from W26's). Each plot names its run in its title and in its PNG's Title chunk, and
tests/test_plots.py checks that run, and the commit the title names, against the run that the
front page names for the plot and the commit that the table above gives it. model/params_*.json
and model/params_range/*.json (the logic bench's loop model and the per-band table's inputs) are
generated from the model bench's development runs of 2026-12-24 05:45 UTC at tt, ss and ff with
their crossings, on a copy of the tree of 7e8266a, the design that W30 ran (their `generated` lines
name them; W30's model benches wrote the same numbers); tests/test_params.py fails when their
filter, bands or code part from the cells and rtl/, and tests/test_icode_table.py when
rtl/icode_table.svh is not its generator's proposal from them.

The plots are made by committed scripts from the runs named in their titles: `make tuning`
(the ring bench with four points a band at tt, -40 and 125 C, then scripts/plot_tuning.py from
its `ring_curves.csv`; a signoff run's ring bench runs the two ends of each band that the rows
read), `make plots RUN=DIR RUNNAME=...` (scripts/plot_lock.py from the loop bench's
`loop_cycles.csv`), `make plot-step STEPRUN=DIR STEPNAME=...` (scripts/plot_step.py from the step
bench's `step_compare.csv`) and `make noise` (scripts/plot_noise.py from `noise_by_source.csv`).

## The planted faults

The configuration holds the specification's four planted faults, each a patch applied to a copy
(tests/faults/), whose first lines say that it is a deliberate test bug. What each did in the runs
that give figures for it:

`logic_band_compare` (the band search's comparison turned round, caught by logic_bench),
`lpf_caps_swapped` (the filter's C1 and C2 drawn with each other's values, caught by the model's
jitter row: in CI3 peaking 43.0 dB and jitter 36.7 ps at tt), `outbuf_half_pullup` (the
buffer's last pull-up at half its fins, caught by duty_low: in CI3 44.17 % at tt, 40.89 % at ss) and
`sdc_ratio_ref_clock`, in the logic's constraints (the ratio outputs' two budget lines written
against the reference in place of phi0, a copy of the lines above them; caught by
flow_setup_slow: on a patched copy of the working tree, 2026-12-20 00:19 to 00:40 UTC, the flow bench printed
setup_slack_slow_ps = -2623.06 and setup_slack_fast_ps = -2501.01).

In W7 the faults group caught all four (1563 s; logic_band_compare: 76 failed checks;
lpf_caps_swapped: jitter 37.47 ps at tt; outbuf_half_pullup: duty_low 40.89 % at ss;
sdc_ratio_ref_clock: setup_slack_slow_ps -3791.5 ps), and in R3 (below) all four too.

## The datasheet's run

[The datasheet](datasheet.md) is generated by `make datasheet` (scripts/datasheet.tcl)
from a whole signoff run and its record: features and modes, the block diagram, the pins, the
register map (read from rtl/regs.sv), the operating conditions, every row with its limit, figure,
margin, worst corner, source and run, the power by block and the logic's power, the plots, the
estimates and the unmet rows. The committed one was made from W33's run (`make datasheet
RUN=<W33's clone>/build/signoff/deltatile RUNNAME=W33`, 2026-12-24, after W33 ended; its first
lines name the run, its commit dd066a1 and its times), whose every figure is W30's (the front
page's results table; the datasheet's figures the same as W31's, read line by line): the comments mended after W30 are in the
design's files, so the datasheet is made from a whole run of them; the project's own rows stand in a sentence
after the table (settle_hops with the corners where it has no figure), the settle row and the
band-override line say from the run's settle_hops.csv which hops within one band take longer
than 1 us, the settle row's status and the summary call settle met at its one hop alone and
unmet over every hop within one band (42 of 469 over 1 us), and it prints W33's verdict as signoff
gave it (SIGNOFF OPEN). Before it, W31's, W30's, W28's and W26's.

## The release check (R1 to R3)

**The release check** (`signoff run signoff/deltatile.toml --release`, whole; `make netlist
spiceinit` first) was run three times on clean clones of the design of CI6, with shared/ beside it and
an empty HOME. Its result: **SIGNOFF FAIL**, because frac_spur is unmet and a release allows nothing open.

| run | commit, start (UTC, 2026-12-20) | machine | spec | faults | last line |
|---|---|---|---|---|---|
| R1 | e85136f, 01:39 | beside CI6, at the lowest priority | ERROR, 10 of 26 items (time-outs) | not reached: stopped at 03:18 | none |
| R2 | 422fe76, 03:19 | alone | FAIL, 25 of 26 items, 3736 s | stopped before it ended | none |
| R3 | 39e4ed7, 07:25 | its own jobs, with four design processes at the lowest priority beside it | FAIL, 23 of 26 items, 4450 s | PASS, 4 of 4 caught, 1945 s | SIGNOFF FAIL, exit 1, 09:11 |

- **frac_spur** fails in R2 and R3 at -27.322 dBc at ff (values -36.457 to -27.322 over the corners,
  at most -35). This is the model bench's figure, as in CI6.
- **R3's other two failures are one time-out.** The loop bench at ff had not finished after its 60
  minutes. lock_all and ref_spur therefore have no value at ff (ERROR items). Its presets alone took
  382 s of one core, and four development processes ran beside it at nice 19.
- **R2 ran alone.** Its loop bench met lock_all and ref_spur at ff: frac_spur was its one failure.
- **R3's faults:**
  - logic_band_compare: 69 failed checks;
  - outbuf_half_pullup: duty_low 40.889 % at ss;
  - sdc_ratio_ref_clock: setup_slack_slow_ps -2614.9 ps;
  - lpf_caps_swapped: jitter 36.705 ps.
- **Processor time.** The loop bench's time at a corner is close to its limit when the machine is
  shared. This went with ci_cost in signoff/pending (removed, met, with W16).

What a release needs: every row of the specification is met at every corner (from W7 on,
frac_spur too after its fourth attempt, docs/failures/model-frac-spur.md; in W23, the results
table's run, with SIGNOFF PASS). The release check has not been run since R3. Its bars allow
nothing open; the pending rows of the project's own (the keys of signoff/pending with no colon:
pump_matching, trim_range, dither_phase_wrap, icode_table_stale and the others there) are not
signoff's items.

## The wire-load sweeps (W1 and W2)

What the doubled wire load moves in the design, and why, is in [How deltatile
works](design.md#wire-load-sensitivity); every row at both loads is in [the wire-load
report](wireload.md).

Runs (schematic and model, as each row's source says): **W2**, `tclsh scripts/wireload.tcl --jobs 7
--out build/wireload2` (what `make wireload SWEEP=build/wireload2 JOBS=7` runs) on commit 6dc993d,
2026-12-19 17:19 to 18:15 UTC: 19 runs of `signoff sim ... --at wire_c=0.3e-15`, none failed, 3341 s
of wall time with seven at once and 21,893 s of processor time on this machine (the loop bench
2,440 to 2,950 s a corner, the step 1,990 to 2,270, the model 1,120 to 1,730, the power 1,560, the
ring 140 to 215 a point, the duty 270 to 330; this machine runs a bench at about half the speed of
CI3's); base: CI4's whole signoff run at 0.15 fF on commit
d778707 (the same design: nothing that the benches read changed between the two commits). A first
sweep, W1 (commit 380e31d, 16:33 UTC), lost the step bench at tt and ss to a missing SciPy (this machine
lacked it until it was installed; `.ci/run` installs it), recorded three runs as failed that had
only missed a row (the sweep's rule, since mended), and lost the model bench at ff to its
mismatch deck, which stopped on 'Timestep too small' with the load doubled; the deck now integrates
with Gear's method (docs/failures/wireload-mismatch-deck-trap.md), and W2 was run on that commit.

## The development runs T4 to T8

Development runs in worktrees of the repository, each with `signoff sim signoff/deltatile.toml
BENCH --corner C [--at frac=16.125] --out DIR` (T7 with `tclsh benches/dev/pfd_dies.tcl C DIR
-jobs 2`), schematic, the model fitted to it where the bench fits one; their folders are not kept.
The machine ran several at once, so their wall times are not CI's.

- **T4** (the pfd's twelve reset stages and fourteen replica stages, commit ff78ba6): jitter 4.0769
  ps at tt (jitter_stretch's 4 ps missed; the dither's share 3.1433 ps), frac_spur -40.448 dBc at
  tt, -38.472 at ss, -42.909 at ff; the cause and what it led to: [the pfd's die
  mismatch](failures/pfd-die-mismatch.md), section 5.
- **T5** (the sixteen and eighteen stages of a development commit that did not land on main, on
  T4's tree: the pfd that commit b7359a1 put in the cells with T5's parameter files, as their
  generated lines say; W14 on main gave those files again to the last digit): L0 on the charge deck
  620.24, 696.55 and 634.84 ps at tt, ss and ff, Tup 564.9, 633.4 and 547.8 ps; jitter 3.2845 ps
  at tt, frac_spur -38.509, -44.204 and -47.326 dBc (the trim as W12's); model/params_*.json were
  made from these three runs (model/make_params.py, their `generated` lines).
- **T6** (T5's tree): the loop bench lock_ppm 17.7324 at tt (phase0_ps 55.09), 17.9529 at ss
  (52.03), 2.32102 at ff (58.66), ref_spur -43.98, -47.19 and -37.98 dBc; the step bench at tt
  model_step 5.613 %, its die table 30 of 30 dies measured, L0 534.3 to 712.1 ps (one sigma 40.4
  ps, mean 636.1, nominal 618.7), Tup 551.0 to 580.7 ps (7.2 ps), the decision point less L0
  -37.9 to +167.5 ps, 29 of 30 dies at -35 dBc or below after their own trim (W12's trim), 2364.7 s
  of wall time.
- **T7** (T5's tree, pfd_dies with every device of the bias, the units, the up source and the pfd
  drawn, 30 seeds, two decks at once): at ss L0 644.9 to 810.0 ps (one sigma 38.0, mean 715.4,
  nominal 701.0), Tup 619.1 to 651.7 ps (8.30), DP - L0 -33.4 to +136.4 ps (39.0), 17:28 to 17:45
  UTC; at ff L0 499.8 to 729.8 ps (45.6, mean 646.0, nominal 629.1), Tup 533.8 to 562.5 ps (6.85),
  DP - L0 -50.0 to +190.3 ps (47.1), 17:45 to 18:02 UTC; no die failed. With T6's die table these
  set the SDC's L0 at three sigma (flow/deltatile_ctrl.sdc).
- **T8** (commit 2da1f51: T5's cells, the trim's cold start C3 merged from the repository's
  branch wt-trim, the SDC's budgets from T6 and T7): flow setup slack 14.44 ps at the slow Liberty
  corner, hold 62.21 ps, fast 199.45 and 16.24 ps, no route violation; the logic bench 0 failures,
  3 listed misses, 17 cases, 516.9 s of wall time and 1886.4 s of processor time; the model bench
  at tt jitter 2.609 ps, frac_spur -60.274 dBc, 1240.6 s of wall time.

## What a run costs

What took it down from W14,
with no row, corner, seed count or fault dropped: the DAC-gain trim's cold starts of the model (30
seeds or dies a bench run) in NumPy, stepped in lockstep over the dies, bit for bit the scalar
twin's words (model/pll.py Lockstep, model/dac_trim.py DacTrims); the logic bench's full cold
starts in Verilator (five since W23), the other cases and the reset test in Icarus; the model and step benches'
independent decks side by side (the noise estimate's measurements beside the fit, the bands'
curves at once, the step's two transients at once with the die table's figures beside them),
those side runs at a lower priority and the model and step benches at niceness 5, so that the loop
bench's one long transient keeps its core (docs/failures/ci-loops-starved.md: a run with every
process at one priority, W15, was stopped at 33 minutes on its way to some 66). The thermometer's
44 more transistors in every deck with the bias did not show in W18's total (a 20 ns piece of the
loop deck with 112 idle transistors added took 27 % longer: docs/failures/pump-mismatch-spread.md);
the model bench's icode law adds some 70 to 83 s a corner.

W26's every bench run against its limit (`make costs RUN=...` on W26's run folder; the model bench at
the twelve crossings of the supply's and the temperature's ends runs no charge deck):

| Group | Bench | Point | Wall (s) | Processor (s) | Limit (min) | Share of limit |
|---|---|---|---|---|---|---|
| spec | step | ff_frac_16.125 | 3417 | 3304 | 90 | 63 % |
| spec | step | tt_frac_16.125 | 3320 | 2970 | 90 | 61 % |
| spec | step | ss_frac_16.125 | 3232 | 2844 | 90 | 60 % |
| spec | loop | ff_frac_16.125 | 2409 | 2192 | 90 | 45 % |
| spec | loop | tt_frac_16.125 | 2311 | 2090 | 90 | 43 % |
| spec | loop | ss_frac_16.125 | 2093 | 1866 | 90 | 39 % |
| spec | model | tt | 1383 | 1219 | 45 | 51 % |
| spec | model | ff | 1115 | 856 | 45 | 41 % |
| spec | power | tt_frac_24.0 | 876 | 826 | 45 | 32 % |
| spec | model | ss | 826 | 808 | 45 | 31 % |
| spec | flow | tt | 589 | 1523 | 90 | 11 % |
| spec | model | tt_temp_-40_vdd_0.665 | 525 | 259 | 45 | 19 % |
| spec | model | ss_temp_-40_vdd_0.735 | 395 | 332 | 45 | 15 % |
| spec | model | tt_temp_-40_vdd_0.735 | 358 | 272 | 45 | 13 % |
| spec | model | tt_temp_125_vdd_0.665 | 271 | 227 | 45 | 10 % |
| spec | model | ff_temp_-40_vdd_0.665 | 254 | 315 | 45 | 9 % |
| spec | logic | tt | 252 | 840 | 30 | 14 % |
| spec | model | tt_temp_125_vdd_0.735 | 245 | 249 | 45 | 9 % |
| spec | model | ff_temp_-40_vdd_0.735 | 220 | 257 | 45 | 8 % |
| spec | model | ss_temp_-40_vdd_0.665 | 220 | 208 | 45 | 8 % |
| spec | model | ff_temp_125_vdd_0.665 | 215 | 308 | 45 | 8 % |
| spec | model | ff_temp_125_vdd_0.735 | 213 | 309 | 45 | 8 % |
| spec | model | ss_temp_125_vdd_0.665 | 194 | 208 | 45 | 7 % |
| spec | model | ss_temp_125_vdd_0.735 | 175 | 192 | 45 | 6 % |
| spec | duty | tt | 164 | 142 | 30 | 9 % |
| spec | duty | ss | 155 | 134 | 30 | 9 % |
| spec | duty | ff | 155 | 141 | 30 | 9 % |
| spec | ring | ss_temp_-40 | 115 | 103 | 20 | 10 % |
| spec | ring | ss_temp_125 | 113 | 100 | 20 | 9 % |
| spec | ring | tt_temp_-40 | 96 | 86 | 20 | 8 % |
| spec | ring | tt_temp_125 | 95 | 84 | 20 | 8 % |
| spec | ring | ff_temp_-40 | 86 | 75 | 20 | 7 % |
| spec | ring | ff_temp_125 | 84 | 75 | 20 | 7 % |
| fault logic_band_compare | logic | tt | 556 | 1917 | 30 | 31 % |
| fault lpf_caps_swapped | model | tt | 790 | 1246 | 45 | 29 % |
| fault outbuf_half_pullup | duty | ff | 154 | 154 | 30 | 9 % |
| fault outbuf_half_pullup | duty | tt | 146 | 145 | 30 | 8 % |
| fault outbuf_half_pullup | duty | ss | 130 | 130 | 30 | 7 % |
| fault sdc_ratio_ref_clock | `tclsh flow/port_check.tcl` | - | 34 | 34 | - | - |

Processor time of the spec runs: 25415 s.
Processor time of the fault logic_band_compare runs: 1917 s.
Processor time of the fault lpf_caps_swapped runs: 1246 s.
Processor time of the fault outbuf_half_pullup runs: 429 s.
Processor time of the fault sdc_ratio_ref_clock runs: 34 s.
Processor time of every bench run and check: 29040 s.

W23's every bench run against its limit (`make costs RUN=...` on W23's run folder):

| Group | Bench | Point | Wall (s) | Processor (s) | Limit (min) | Share of limit |
|---|---|---|---|---|---|---|
| spec | step | ff_frac_16.125 | 2670 | 2888 | 90 | 49 % |
| spec | step | tt_frac_16.125 | 2615 | 2761 | 90 | 48 % |
| spec | step | ss_frac_16.125 | 2521 | 2606 | 90 | 47 % |
| spec | loop | ff_frac_16.125 | 2326 | 2121 | 90 | 43 % |
| spec | loop | tt_frac_16.125 | 2181 | 1965 | 90 | 40 % |
| spec | loop | ss_frac_16.125 | 2012 | 1792 | 90 | 37 % |
| spec | model | tt | 1131 | 1169 | 45 | 42 % |
| spec | model | ff | 946 | 734 | 45 | 35 % |
| spec | power | tt_frac_24.0 | 918 | 848 | 45 | 34 % |
| spec | model | ss | 724 | 708 | 45 | 27 % |
| spec | flow | tt | 597 | 1597 | 90 | 11 % |
| spec | duty | ff | 137 | 128 | 30 | 8 % |
| spec | duty | tt | 134 | 120 | 30 | 7 % |
| spec | duty | ss | 128 | 114 | 30 | 7 % |
| spec | ring | ss_temp_125 | 99 | 87 | 20 | 8 % |
| spec | ring | ss_temp_-40 | 91 | 81 | 20 | 8 % |
| spec | logic | tt | 86 | 277 | 30 | 5 % |
| spec | ring | tt_temp_125 | 82 | 73 | 20 | 7 % |
| spec | ring | tt_temp_-40 | 80 | 70 | 20 | 7 % |
| spec | ring | ff_temp_-40 | 72 | 64 | 20 | 6 % |
| spec | ring | ff_temp_125 | 72 | 64 | 20 | 6 % |
| fault logic_band_compare | logic | tt | 104 | 259 | 30 | 6 % |
| fault lpf_caps_swapped | model | tt | 620 | 987 | 45 | 23 % |
| fault outbuf_half_pullup | duty | ff | 145 | 145 | 30 | 8 % |
| fault outbuf_half_pullup | duty | tt | 127 | 126 | 30 | 7 % |
| fault outbuf_half_pullup | duty | ss | 123 | 122 | 30 | 7 % |
| fault sdc_ratio_ref_clock | `tclsh flow/port_check.tcl` | - | 32 | 31 | - | - |

Processor time of the spec runs: 20268 s.
Processor time of the fault logic_band_compare runs: 259 s.
Processor time of the fault lpf_caps_swapped runs: 987 s.
Processor time of the fault outbuf_half_pullup runs: 394 s.
Processor time of the fault sdc_ratio_ref_clock runs: 31 s.
Processor time of every bench run and check: 21939 s.

W30, the results table's run: its cost is the front page's [What CI costs](../README.md#what-ci-costs)
(1 hour 9 minutes 24 s, 28,377 s of processor time). W26 (until W30): 1 hour 13 minutes 1 s,
29,659 s. W23 (the results table's run until W24): 57
minutes 13 s, 22,252 s. W18 (until W23): 55 minutes 23 s, 21,715 s.

W16 (`.ci/run` on a clean clone of commit b570909, 2026-12-22; the results table's run until W18): 57
minutes 27 s of wall time, 22,743 s of processor time (user 22,609.6 s, system 133.8 s), the
machine to itself. Against W14 (91 minutes 10 s, 34,107 s): the step bench 2742 to 3091 s of
processor time a corner (4006 to 4302), its wall 2647 to 2711 s (3599 to 3877) with its die decks
and second transient at a lower priority; the loop 1911 to 2206 s (2389 to 2890, the same deck, on
a machine less oversubscribed); the model 571 to 1159 s (1358 to 1783); the logic 187 s (2263); the
filter's planted fault's rerun of the model bench 1016 s and 535 s of wall time (1592 and 1158).
The spec group ended after 2900 s, the faults group after 537 s more. Every bench run against its
limit (`make costs RUN=...`):

| Group | Bench | Point | Wall (s) | Processor (s) | Limit (min) | Share of limit |
|---|---|---|---|---|---|---|
| spec | step | ff_frac_16.125 | 2711 | 3091 | 90 | 50 % |
| spec | step | tt_frac_16.125 | 2649 | 2743 | 90 | 49 % |
| spec | step | ss_frac_16.125 | 2647 | 2830 | 90 | 49 % |
| spec | loop | ff_frac_16.125 | 2408 | 2206 | 90 | 45 % |
| spec | loop | tt_frac_16.125 | 2207 | 1993 | 90 | 41 % |
| spec | loop | ss_frac_16.125 | 2124 | 1911 | 90 | 39 % |
| spec | model | tt | 1292 | 1159 | 45 | 48 % |
| spec | power | tt_frac_24.0 | 1057 | 980 | 45 | 39 % |
| spec | model | ff | 788 | 571 | 45 | 29 % |
| spec | model | ss | 583 | 589 | 45 | 22 % |
| spec | flow | tt | 578 | 1561 | 90 | 11 % |
| spec | duty | tt | 189 | 145 | 30 | 10 % |
| spec | duty | ff | 171 | 148 | 30 | 10 % |
| spec | duty | ss | 163 | 131 | 30 | 9 % |
| spec | ring | ss_temp_125 | 130 | 105 | 20 | 11 % |
| spec | ring | ss_temp_-40 | 122 | 102 | 20 | 10 % |
| spec | ring | tt_temp_125 | 114 | 91 | 20 | 9 % |
| spec | ring | tt_temp_-40 | 108 | 84 | 20 | 9 % |
| spec | ring | ff_temp_125 | 102 | 79 | 20 | 9 % |
| spec | ring | ff_temp_-40 | 100 | 80 | 20 | 8 % |
| spec | logic | tt | 58 | 187 | 30 | 3 % |
| fault logic_band_compare | logic | tt | 47 | 116 | 30 | 3 % |
| fault lpf_caps_swapped | model | tt | 535 | 1016 | 45 | 20 % |
| fault outbuf_half_pullup | duty | ff | 174 | 174 | 30 | 10 % |
| fault outbuf_half_pullup | duty | tt | 162 | 162 | 30 | 9 % |
| fault outbuf_half_pullup | duty | ss | 146 | 146 | 30 | 8 % |
| fault sdc_ratio_ref_clock | `tclsh flow/port_check.tcl` | - | 30 | 30 | - | - |

Processor time of the spec runs: 20784 s.
Processor time of the fault logic_band_compare runs: 116 s.
Processor time of the fault lpf_caps_swapped runs: 1016 s.
Processor time of the fault outbuf_half_pullup runs: 481 s.
Processor time of the fault sdc_ratio_ref_clock runs: 30 s.
Processor time of every bench run and check: 22428 s.

W14 (`.ci/run` on a clean clone of commit 40b59ba, 2026-12-21; the results table's run until W16): 91
minutes 10 s of wall time, 34,107 s of processor time (user 33,778 s, system 329 s), with one or
two development processes of one core beside it for its last 40 minutes. Against W12 (89 minutes
37 s, 27,918 s): the trim's cold start C3 is four times as long, which the logic bench's cold-start
cases (2263 s of processor time against 784 s) and the step bench's die table, which trims every
die (4006 to 4302 s against 2832 to 3450 s), pay; the loop at ff 2890 s (2721). Every bench run
against its limit (the `minutes` of its bench in signoff/deltatile.toml; `make costs RUN=...`,
scripts/run_costs.py, from the run's logs, where each bench prints its own processor time, its
children's among it, and its wall time); none uses more than three quarters of its limit. The
loop, step and power benches' limits are 90, 90 and 45 minutes, and a run of CI on another
machine took 1.25 times this one's wall time (its run of commit c5496d4, 3986 s against CI10's
3180 s). W12, with development die decks beside it for its first 38 minutes: 89 minutes 37 s and
27,918 s; W11, on the machine alone but for W10's first eight minutes: 80 minutes 26 s and
27,985 s.

| Group | Bench | Point | Wall (s) | Processor (s) | Limit (min) | Share of limit |
|---|---|---|---|---|---|---|
| spec | loop | ff_frac_16.125 | 3994 | 2890 | 90 | 74 % |
| spec | step | ff_frac_16.125 | 3877 | 4302 | 90 | 72 % |
| spec | step | tt_frac_16.125 | 3678 | 4008 | 90 | 68 % |
| spec | loop | tt_frac_16.125 | 3656 | 2537 | 90 | 68 % |
| spec | step | ss_frac_16.125 | 3599 | 4006 | 90 | 67 % |
| spec | loop | ss_frac_16.125 | 3493 | 2389 | 90 | 65 % |
| spec | model | tt | 1812 | 1783 | 45 | 67 % |
| spec | power | tt_frac_24.0 | 1420 | 1069 | 45 | 53 % |
| spec | model | ff | 1262 | 1533 | 45 | 47 % |
| spec | model | ss | 1208 | 1358 | 45 | 45 % |
| spec | logic | tt | 850 | 2263 | 30 | 47 % |
| spec | flow | tt | 820 | 2087 | 90 | 15 % |
| spec | duty | tt | 317 | 205 | 30 | 18 % |
| spec | duty | ss | 286 | 189 | 30 | 16 % |
| spec | duty | ff | 236 | 188 | 30 | 13 % |
| spec | ring | ss_temp_125 | 215 | 140 | 20 | 18 % |
| spec | ring | ss_temp_-40 | 200 | 134 | 20 | 17 % |
| spec | ring | tt_temp_125 | 186 | 118 | 20 | 15 % |
| spec | ring | tt_temp_-40 | 173 | 112 | 20 | 14 % |
| spec | ring | ff_temp_125 | 171 | 109 | 20 | 14 % |
| spec | ring | ff_temp_-40 | 170 | 110 | 20 | 14 % |
| fault logic_band_compare | logic | tt | 32 | 109 | 30 | 2 % |
| fault lpf_caps_swapped | model | tt | 1158 | 1592 | 45 | 43 % |
| fault outbuf_half_pullup | duty | ff | 216 | 216 | 30 | 12 % |
| fault outbuf_half_pullup | duty | tt | 146 | 146 | 30 | 8 % |
| fault outbuf_half_pullup | duty | ss | 138 | 138 | 30 | 8 % |
| fault sdc_ratio_ref_clock | `tclsh flow/port_check.tcl` | - | 32 | 32 | - | - |

Processor time of the spec runs: 31529 s.
Processor time of the fault logic_band_compare runs: 109 s.
Processor time of the fault lpf_caps_swapped runs: 1592 s.
Processor time of the fault outbuf_half_pullup runs: 500 s.
Processor time of the fault sdc_ratio_ref_clock runs: 32 s.
Processor time of every bench run and check: 33763 s (W12: 27,566 s).

The benches start in the order of the rows that read them (the limits file's), eight at once; the
faults group follows. W8 on the cells before the pump's matching: 55.8 minutes, 20,698 s (its
table below). Against W7 (89.6 minutes, 35,850 s), the die table moved to the step bench
(the filter's fault reruns a model bench of 12 minutes, not 28), the SDC's fault is caught by an
own check of the synthesised netlist (half a minute, not a rerun of the flow), the logic's Icarus
runs go four at once, the flow places at density 0.50 and the power bench settles one period.

W8 (`.ci/run` on a clean clone of commit a2a9dae, 2026-12-21, the cells before the pump's
matching): 55 minutes 46 s of wall time, 20,698 s of processor time, every bench run against its
limit of then (`make costs`):

| Group | Bench | Point | Wall (s) | Processor (s) | Limit (min) | Share of limit |
|---|---|---|---|---|---|---|
| spec | step | ff_frac_16.125 | 2387 | 2720 | 60 | 66 % |
| spec | loop | ff_frac_16.125 | 2244 | 1844 | 60 | 62 % |
| spec | loop | tt_frac_16.125 | 2071 | 1660 | 60 | 58 % |
| spec | loop | ss_frac_16.125 | 1951 | 1557 | 60 | 54 % |
| spec | step | tt_frac_16.125 | 1848 | 2124 | 60 | 51 % |
| spec | step | ss_frac_16.125 | 1744 | 1979 | 60 | 48 % |
| spec | model | tt | 1050 | 1020 | 45 | 39 % |
| spec | power | tt_frac_24.0 | 951 | 763 | 30 | 53 % |
| spec | model | ff | 946 | 915 | 45 | 35 % |
| spec | flow | tt | 802 | 2236 | 90 | 15 % |
| spec | model | ss | 534 | 540 | 45 | 20 % |
| spec | logic | tt | 226 | 695 | 30 | 13 % |
| spec | duty | ff | 181 | 164 | 30 | 10 % |
| spec | duty | tt | 154 | 136 | 30 | 9 % |
| spec | duty | ss | 147 | 128 | 30 | 8 % |
| spec | ring | ss_temp_-40 | 109 | 96 | 20 | 9 % |
| spec | ring | ss_temp_125 | 109 | 97 | 20 | 9 % |
| spec | ring | tt_temp_125 | 94 | 83 | 20 | 8 % |
| spec | ring | tt_temp_-40 | 90 | 79 | 20 | 7 % |
| spec | ring | ff_temp_-40 | 89 | 79 | 20 | 7 % |
| spec | ring | ff_temp_125 | 83 | 74 | 20 | 7 % |
| fault logic_band_compare | logic | tt | 25 | 87 | 30 | 1 % |
| fault lpf_caps_swapped | model | tt | 711 | 819 | 45 | 26 % |
| fault outbuf_half_pullup | duty | ff | 179 | 179 | 30 | 10 % |
| fault outbuf_half_pullup | duty | tt | 156 | 156 | 30 | 9 % |
| fault outbuf_half_pullup | duty | ss | 151 | 151 | 30 | 8 % |
| fault sdc_ratio_ref_clock | `tclsh flow/port_check.tcl` | - | 33 | 33 | - | - |

Processor time of the spec runs: 18989 s.
Processor time of the fault logic_band_compare runs: 87 s.
Processor time of the fault lpf_caps_swapped runs: 819 s.
Processor time of the fault outbuf_half_pullup runs: 486 s.
Processor time of the fault sdc_ratio_ref_clock runs: 33 s.

Measured on this kind of machine (one thread an ngspice run; ASAP7's BSIM-CMG through OSDI), in
processor time of one core, from CI3, where every bench ran at once on 8 cores:

- loop (one corner): presets of 158 to 211 s (ring decks, bias, lock probe) and one transient of
  the whole loop, 539 transistors, 423 ns: 1130 s at tt, 1039 s at ss and 1218 s at ff; the whole
  bench 1197 to 1429 s, inside its budget of 25 minutes of one core (docs/failures/loop-run-cost.md).
- ring: 77 to 108 s a corner-temperature point, 531 s over the six: the rows read the two ends of
  each band (16 transients a point, a largest step of 2 ps, 1.2 ps in band 7, which the loads'
  edges need); `make tuning` runs four points a band for the plot (docs/failures/ring-duty-run-cost.md).
- duty: 139 to 173 s a corner (30 seeds, one whole period a seed after the start-up).
- power: 811 s (channel 24, 32 reference periods after the presets).
- model: 773 s at tt (with the noise estimate), 490 s at ss, 548 s at ff. step: 896 to 1067 s a
  corner, two transients of the whole loop of 117 ns each among it (with and without the step: the
  loop deck's start still drifts by a few ps, docs/failures/model-step-start-drift.md).
- logic: 410 s (16 Icarus runs of the whole deltatile_ctrl around the real-number loop model, the
  step comparison, the reset test); 846 s on this machine (the run L1, `signoff sim signoff/deltatile.toml logic`, ended 2026-12-20 00:13 UTC, on
  the logic with its crossings registered: 0 failures, 16 cases).
- flow: 3,828 s of processor time and 23.5 minutes of wall time on four threads (F3, 2026-12-20,
  the machine otherwise nearly idle), 13 of those minutes the detailed router; in CI6 3,324 s and
  22 minutes, and the planted fault `sdc_ratio_ref_clock` ran it again on its copy (3,537 s,
  21.5 minutes).
- `make test`: the project's tests (about three minutes, 612 checks in CI6, the flow's tests among
  them with OpenROAD on a small design), then `signoff run` whole: every bench at every corner and
  point, and the four faults' reruns of their rows. In CI6 the whole `.ci/run` took 83 minutes of
  wall time on 8 cores (the spec group 3346 s, the faults 1489 s), with the release check running
  beside it at the lowest priority, and 29,384 s of its own processor time: over the 30 minutes
  that CI aims at, and a 2-core machine of this speed would need about 245 minutes, over the 120
  that CI must end within (then pending `ci_cost`, removed, met, with W16). In CI3 the whole `.ci/run` took 41 minutes (about
  12,000 s of processor time, on a machine about twice as fast).

In W7 (the whole signoff run on a clean clone of commit a2d54d8, 2026-12-20, the machine to
itself): 89.6 minutes of wall time, 35,850 s of processor time; the spec group 3811 s, the faults
1563 s. Its benches' own figures: the loop 2015 (ss) to 2516 s (ff) of processor time,
the model bench 1706 s of wall time at tt, 1171 at ss and 2001 at ff (the die table 906, 836 and
1729 s of processor time, three decks at once; the trim's cold starts of 60 seeds and dies shared
among four processes, which its cpu_s left out: the row model_cpu_count of signoff/pending
then, removed in the commit that W8 ran, whose model_cpu_s counts the figure processes), the step 1580 to
2004 s of wall time, the power 1420 s, the logic 1462 s of wall time (17 cases), the flow 1712 s
of wall time and 4285 s of processor time. A 2-core machine of this speed would need about
300 minutes.

On the machine of CI4 and of the wire-load sweeps (8 cores, Intel Xeon at 2.0 GHz) every bench
takes about twice the processor time of CI3's, for the same figures: in CI4 the loop 2206 to 2689 s
a corner, the step 1956 to 2319, the model 1143 to 1822, the power 1656, the logic 1045, the ring
136 to 182 a point, the duty 250 to 327 a corner; the spec group 22,360 s of processor time (3660 s
of wall time), the faults about 2,440 s (1616 s), the whole `.ci/run` 90 minutes on 8 cores. A
2-core machine of that speed would need about 210 minutes, over the 120 that CI must end within:
then pending `ci_cost` (removed, met, with W16; a 2-core machine is pending ci_two_cores). The wire-load sweep W2 took 21,893 s of processor time and 56 minutes of wall
time with seven runs at once; on 8 cores it would take about 50 minutes, its longest run (the loop
at ff) 49.
