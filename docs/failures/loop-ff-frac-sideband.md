# Loop at ff: the 31.25 MHz sideband rose by 18 dB with the bias's R1

**What was seen.** The loop bench's frac_sideband_dbc (the 8-cycle pattern's sideband at channel
16+1/8, from the VCO edges of the 64-period window; printed, not a row of the specification) at ff
read -46.96 dBc in the run of 2026-12-19 12:52 UTC (commit 92022c5, bias R1 140 kohm) and -28.96 dBc
in the run of 13:42 UTC (commit 414aec2, R1 145 kohm, every pump current 3.5 % lower, the lock
offset 519.8 ps where it was about 500): `signoff sim signoff/deltatile.toml loop --corner ff --at
frac=16.125`, schematic. tt (-51.9 dBc) and ss (-56.4 dBc) hardly moved. In the same run the lock
error is 2.4 ppm and the reference spur -41.5 dBc. The lock probe's DAC gain read 0.848 at ff, the
model bench's charge deck about 1.05 to 1.08.

**Cause: the pfd's reset race (docs/failures/pfd-reset-race.md), in lock.** Read from two scratch
transients of the loop deck at ff (the preset of the release check's ff loop run of 2026-12-20,
commit 39e4ed7; the deck with the pump's current sensed through a 0 V source between the pump and
the filter, the pfd's nodes saved; schematic; 08:04 to 08:31 UTC): the whole loop from the bench's
start (43 ps late against the probe's lock point), 64 reference periods. Every comparison's reset
pulse (rst above vdd/2) lasts 17.5 to 18.5 ps, and it ends when the up flop has cleared (up falls
19 ps after rst rises); q0 falls through vdd/2 only at 21 to 23 ps, after rst has ended, on the
momentum of its partial reset. The comparison at 185.0 ns (k = 8, 633 ps after phi0, in lock)
lost the race: q0 fell to 0.375 V and its keeper pulled it back to vdd, so dn0 rose again when
up cleared and the units on phi0 drained cp until the next reference edge: -49.2 fC in that
comparison and -28.1 fC in the next, where every other comparison in lock carries under 1 fC.
The phase error at the comparisons went from 509 ps (the lock point) to 407 ps and came back
over some 20 periods. A transient of that size inside the 64-period window puts some 2.8 ps of
phase at 31.25 MHz (the window's 8th bin): -29 dBc. It is no 8-cycle pattern: the once-a-period
ripple of the pattern is under 1 ps; one lost race in the window sets the figure. The race is
marginal (rst ends some 3 ps before q0 crosses mid-rail, and the transient resolves the 18 ps
pulse in 6 to 8 time points of its 4.96 ps largest step), so a 3.5 % move of the pump's currents
and 20 ps of lock point could move a lost race into or out of the window; the placement of the
comparison (520 to 740 ps after phi0, more than 270 ps after phi1) does not protect it.

**Which DAC gain is right.** The charge deck's. The loop's own comparisons, read from the sensed
pump current in lock (the same scratch run from the lock point, 17 comparisons after 3; the
charge's line in k once the sixteen units' current before the reference edge, 60.77 uA, has
taken the interval's share), give 1.054 at ff; the step bench's charge deck in the same release
check gave 1.0526 (icode 7, cp at mid-window). The lock probe's 0.848 is biased by the deck's
start: from the bias's DC operating point the uic start kicks vbd up by 7.5 mV (the pfd's vbd
mirrors and the other nodes start at 0 V), and the pump's current climbs from 55.4 to 60.8 uA
over the first seven comparisons (28 ns) as vbd settles; the probe fits five comparisons right
after one settling comparison, and their k (0, 2, 4, 6, 8) rises in time order, so the fit takes
the climb for k's. The same bias lowers the probe's lock point against the loop's (tt: the probe
550.3 ps, the loop's window 527 ps). The probe's figures only place the loop's start (at 16+1/8
its second comparison has k = 0, so its gain is not used); they were left as they are, since the
start's 43 ps and the lock rows depend on them. The loop bench now prints the gain and lock point
of its own comparisons (loop_dac_gain, loop_lock_ps) beside the probe's.

**Fix (the pfd cell; not made here, the cell is not this part's).** The reset ends only when every
flop has cleared: a NOR3 of up, q0 and q1 (node clr; pmos Nz1 to Nz3 in series, nmos Nz4 to Nz6
in parallel, 1 fin and 20 nm each) takes upn's place at the gates of Nr1 and Nr3, and the delay's
discharge device Nd9 takes clr in place of dn, so that nad, too, stays low until the last flop
has cleared: rst = (up or q0 or q1) and not nad. Run from the lock point in the same scratch deck
at ff with that cell (20 periods, 08:33 to 08:45 UTC): rst lasts 46 ps, q0 and q1 fall 21 ps
after it rises, inside the pulse, at every comparison; the charge law is the same (DAC gain
1.046 against 1.055, lock point 503.7 against 502.7 ps, the phase error within 0.2 ps of the
unchanged cell's at every comparison). That cell is not ready to land: the loop bench at ff on a
scratch copy of commit 39e4ed7 with it (`signoff sim signoff/deltatile.toml loop --corner ff`,
08:57 to 09:24 UTC, this bench) stopped on 'Timestep too small' at 185.04 ns, some 30 ps after
the reference edge of the very comparison whose race the unchanged cell lost, as up rose; the
same deck without the sense source (a scratch run of 48 periods, 09:35 to 09:45 UTC) stopped the
same way at 101.04 ns, again as up rose. Most likely the NOR3's stack nodes (za between Nz1 and
Nz2, zb between Nz2 and Nz3) float once up turns Nz1 off while q0 holds Nz2 off, the trap of
docs/failures/loop-ff-timestep-en.md (a node kicked through a gate's capacitance with nothing
to hold it within one largest step); not run: a NOR3 with 0.1 fF x cfac on za and zb, as on
en, or its inputs ordered so that the node nearest vdd is the last to float. Until a cell that
holds rst until every flop has cleared runs through the whole loop at every corner, the race
stands, and with it the ff sideband.

**What the loop bench does about it.** It senses the pump's current in its own transient and reads
the charge law from its own comparisons (loopdeck::charge_law): a comparison whose charge departs
from the law's line in k by more than 2 fC (some 15 times a clean comparison's departure, a
tenth of a lost race's) is left out of the fit and named in a '#' line, and charge_outliers
counts them. On the scratch run above, the fit from the ninth comparison on names the two
comparisons at 185.0 and 189.0 ns (-47.6 and -28.3 fC) and gives a DAC gain of 1.047 and
16 Iu of 61.02 uA (a free fit in the interval and k, 60.12 uA). The bench then fits the
phase-domain model to its own run and prints frac_sideband_model_dbc beside frac_sideband_dbc
(benches/loop.tcl, step 5): a lost race is outside the model (its charge law is a line and a bend
in k), so with the unchanged pfd the two part by the race's share wherever one is lost in the
window.

**The prediction against the bench, as run.** ss, on a scratch copy of commit 39e4ed7 with this
bench (`signoff sim signoff/deltatile.toml loop --corner ss`, 09:13 to 09:57 UTC, schematic):
frac_sideband_dbc -56.34 dBc, frac_sideband_model_dbc -57.45 dBc (the loop's own DAC gain
1.0228, lock point 570.08 ps, 16 Iu 42.63 uA, 0.007 fC rms left, no outlier; Kv 8.98 GHz/V at
0.3495 V); lock_ppm 17.9086 and ref_spur_dbc -49.2559, where the release check's run of the bench
before the sense source gave 17.9134 and -49.2796 (the transient's time points 93478 against
93470, its iterations 338385 against 338276). model_fit_cpu_s 31.7 s of the bench's 2135.2 s
(the one ring deck 30.6 s). Not run with this bench: tt, and ff on the committed cells (the
release check's loop run at ff, 07:34 UTC, ran past its 60 minutes on the loaded machine and gave
no figure); ff with the fixed cell stopped, as above.


**Repaired.** The pfd cell's reset now ends only once every flop has cleared
(docs/failures/pfd-reset-race.md). In the whole signoff run W7 (`make signoff` on a clean clone
of commit a2d54d8, 2026-12-20 14:37 UTC, schematic) the loop bench's sideband at 16+1/8 and the
model's prediction of it: ff -47.57 / -47.74 dBc (was -28.96 dBc with the earlier reset), tt
-52.41 / -53.70, ss -56.57 / -59.02 dBc: within 3 dB at every corner, no comparison outside the
charge law (charge_outliers 0). The lock probe's DAC gain (probe_dac_gain 0.858 at ff, 0.881 at
tt, 1.063 at ss) still parts from the loop's own (loop_dac_gain 1.049, 1.028, 1.017) and from the
charge deck's (1.052, 1.043, 1.040): the loop's comparisons and the charge deck are right, the
probe is biased by the deck's start, as above.
