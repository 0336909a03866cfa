# Loop at ff: the 31.25 MHz sideband rose by 18 dB with the bias's R1

**Symptom.** The loop bench's frac_sideband_dbc (the 8-cycle pattern's sideband at 16+1/8, from
the VCO edges of the 64-period window; printed, not a row) at ff read -46.96 dBc in the run of
2026-12-19 12:52 UTC (commit 92022c5, bias R1 140 kohm) and -28.96 dBc in a development run of
2026-12-19 13:42 UTC on commit 414aec2 (R1 145 kohm, every pump current 3.5 % lower), schematic;
tt (-51.9 dBc) and ss (-56.4 dBc) hardly moved. The lock probe's DAC gain read 0.848 at ff, the
model bench's charge deck about 1.05 to 1.08.

**Cause: the pfd's reset race (docs/failures/pfd-reset-race.md), in lock.** Read from scratch
transients of the loop deck at ff with the pump's current sensed (a development run of 2026-12-20
08:04 to 08:31 UTC on commit 39e4ed7, schematic): every reset pulse lasted 17.5 to 18.5 ps and
ended when the up flop had cleared; q0 fell through vdd/2 only at 21 to 23 ps, on the momentum of
its partial reset. At 185.0 ns (k = 8, 633 ps after phi0, in lock) q0 lost the race: -49.2 fC in
that comparison and -28.1 fC in the next, where every other carries under 1 fC; the phase error
went from 509 to 407 ps and back over some 20 periods, some 2.8 ps of phase at 31.25 MHz in the
window: -29 dBc. One lost race in the window sets the figure, and a 3.5 % move of the pump's
currents can move one into or out of it.

**Which DAC gain is right.** The charge deck's: the loop's own comparisons give 1.054 at ff, the
step bench's charge deck 1.0526. The lock probe's 0.848 is biased by the deck's start (from the
bias's operating point the uic start kicks vbd up by 7.5 mV and the pump's current climbs from 55.4
to 60.8 uA over the first seven comparisons, which the probe's fit takes for k's). The probe only
places the loop's start; the loop bench prints the gain and lock point of its own comparisons
(loop_dac_gain, loop_lock_ps).

**Fix.** The pfd cell's reset now ends only once every flop has cleared (pfd-reset-race.md; a
first NOR3 try stopped the ff loop on 'Timestep too small' at 185.04 and 101.04 ns as up rose, the
trap of docs/failures/loop-ff-timestep-en.md, until 0.1 fF went on dn). The loop bench senses the
pump's current and reads the charge law from its own comparisons (loopdeck::charge_law): one that
departs from the law's line in k by more than 2 fC is left out of the fit, named in a '#' line and
counted in charge_outliers; the bench fits the phase-domain model to its own run and prints
frac_sideband_model_dbc beside frac_sideband_dbc (benches/loop.tcl). On ss (a development run of
2026-12-20 09:13 to 09:57 UTC on commit 39e4ed7's tree with this bench, schematic):
-56.34 against -57.45 dBc, no outlier, model_fit_cpu_s 31.7 s of 2135.2 s.

**Run.** W7 (the record of runs; commit a2d54d8): the sideband and the model's prediction ff -47.57
/ -47.74 dBc (was -28.96), tt -52.41 / -53.70, ss -56.57 / -59.02 dBc, charge_outliers 0; the
probe's DAC gain (0.858, 0.881, 1.063 at ff, tt, ss) still parts from the loop's own (1.049,
1.028, 1.017) and the charge deck's (1.052, 1.043, 1.040).
