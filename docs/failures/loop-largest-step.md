# Loop deck: a larger largest step, tried and not kept

**Symptom.** The largest time step of the loop deck (benches/lib/loopdeck.tcl, a fiftieth of the
channel's VCO period, 4.96 ps at 16+1/8) sets most of a loop run's time points
(docs/failures/loop-run-cost.md), and the deck is the loop, step and power benches': a larger step
would shorten all three. Made a named constant (loopdeck::steps_per_period), the loop bench ran at
a thirtieth and a thirty-fifth against the fiftieth.

**What the runs showed** (the loop bench at 16+1/8, schematic, the machine at load 11 to 12):
- a thirtieth (8.27 ps) stopped on 'Timestep too small' at 48.68 ns at tt, 15.6 % of its points
  rejected (the fiftieth rejects some 5 to 11 %);
- a thirty-fifth (7.09 ps) ran but moved the figures beyond their margins: the preset's control
  voltage for the same 4.03125 GHz at tt is 0.40465 V at a fiftieth, 0.40559 V at a thirty-fifth,
  0.40635 V at a thirtieth (the ring 0.19 % and 0.34 % slow), and with it the start: the first
  phase error fell by 6 ps at tt and 11 ps at ss, to 47.55 ps there, under the 50 ps asked, so no
  lock_ppm at ss; lock_ppm at tt moved from 14.45 to 0.26 ppm; ref_spur by 0.4 dB at tt;
- it saves little: 325007 iterations at tt against the fiftieth's 368889 (12 % fewer; 13.1 % of
  its points rejected against 7.7 %), 1457.6 against 1474.7 s of one core; the cost of a run goes
  with its iterations. The fiftieth gave W7's figures to the last digit printed (phase0_ps 68.05,
  lock_ppm 14.449, ref_spur -46.379 dBc at tt).
- The step bench at tt at a thirty-fifth: model_err_pct 1.50 % against W7's 0.81 %, its two
  transients 90081 iterations against 102129 (the single-transient attempt's step run,
  docs/failures/model-step-start-drift.md): 12 % fewer, as in the loop bench.

**Cause.** The ring's simulated frequency moves with the step, and the loop's start and the slow
tail of the filter's charge with it; past a thirty-fifth the transient does not hold.

**Fix (kept).** The loop deck's largest step stays a fiftieth for the loop and step benches. The
power bench, whose row reads a mean supply current and not an edge's time, asks for a thirtieth at
channel 24 (5.56 ps, under the 7.09 ps that ran at tt and ss; loopdeck::context -steps) and
settles one reference period before its window in place of four: 0.6781 mW at tt against W7's
0.677, in 698.9 s of one core against 1420 s; the same 32-period window started 0 to 4 periods
after the lock point read 0.67810 to 0.67817 mW. Not tried: a thirty-fifth with the start asked
later than 43 ps, which needs the three loop corners again for 12 % of the iterations.

**Run.** A development run of 2026-12-20 22:46 to 23:38 UTC on commit bb155de, its working tree
uncommitted (the cells of commit a2d54d8, W7's), schematic (`signoff sim signoff/deltatile.toml
loop|step|power --corner C`); the base W7 (the record of runs).
