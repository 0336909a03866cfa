# The model's up pulse stopped at Tup' when phi1 came after the reference

**Symptom.** The phase-domain model's charge box (model/pll.py, `segments`) gave the up source
only Tup' from the reference edge when phi0 came before the reference and phi1 after it. In the
pfd cell the reset rises a delay after both up and q1 are set, so up runs from the reference to
phi1 plus Tup': the model left out Iup (t_phi1 - t_ref), up to Iup Tv (about 13 fC at tt), and its
charge jumped by Iup Tv at te = t_ref - t_phi0 = 0 and by b(k) Iu Tv at te = g Tv. In lock the
case does not occur, but the trim's dither moves the divider edge by whole VCO periods: 0.45 to
1.8 % of the cold start's comparisons fall between the edges, 2 to 11 % on the die table's dies
with a short lock point. The logic bench's loop model (benches/logic/loop_model.sv) had the same.

**Cause.** The branch followed the units alone (a unit on phi1 whose phi1 comes after the
reference conducts nothing, which is right) and kept the up pulse of the lock case.

**Fix.** `segments` ends the up pulse at max(0, Tv - te) + Tup' whenever phi0 comes first; three
cases in its docstring: phi1 before the reference (unchanged); phi1 after it, phi0 before (the
units on phi0 to the reference, with the bend's share, those on phi1 nothing, up to phi1 plus
Tup'); the reference first (unchanged). The charge has no step at te = 0, Tv or g Tv
(tests/test_pll.py, the boundaries to 1 zC); the logic bench's loop model mirrors it. Not
simulated on the schematic: a comparison at te between 0 and Tv in the pfddac charge deck.

**How much it moves** (model only: model/figures.py's frac_spur and frac_spur_die with the charge
box before and after, on W7's parameters and on the model bench's at tt and ss). The row's figure
(the word held, the dither off) moves by -0.2 to +1.8 dB (tt -41.77 to -40.60, ss -36.87 to
-37.10, ff -44.24 to -42.43 dBc): with the dither off no comparison falls between the edges, so it
moves only through the trim's word, by a few counts of 512. The spur while the trim tracks rises by
4 to 13 dB (to -44.45 dBc at tt, -40.63 at ff), and on the dies the word ends further from exact
(+9.4 % on seed 9 at tt, L0 396 ps; +5.6 % on seed 26 at ss; +9.3 % on seed 28 at ff), the die
figure up by 2 to 14 dB: most likely the kink biases the trim's correlation (not isolated). The
dither's jitter in the time-domain model (tests/test_noise_dither.py's case, tt, 16+1/64) 1.68 ps
before and 1.86 ps after, against 1.55 ps in the noise row.

**Run.** A development run of 2026-12-20 22:45 to 23:42 UTC on commit bb155de, its working tree
uncommitted, model (the model bench at tt and ss, schematic blocks, then model/figures.py on its
parameters and on the committed model/params_*.json of 13:42 to 14:04 UTC); then W8 (the record of
runs; commit a2a9dae, which holds the fix): frac_spur -40.60, -37.10, -42.43 dBc.
