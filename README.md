# deltatile

deltatile is a fractional-N clock synthesizer IP, one per compute tile of a many-core
accelerator: 3.0 to 6.0 GHz from a 250 MHz reference, at 0.7 V +-5 % over -40 to 125 C, designed
at transistor level on the ASAP7 predictive FinFET kit, pre-layout. Its technique is the PFD/DAC
(S. E. Meninger, *Low Phase Noise, High Bandwidth Frequency Synthesis Techniques*, PhD thesis,
MIT, 2005, chapters 4 to 6): the divider edge and a copy one VCO period later each steer a share
of 16 unit pump currents, the share set by the accumulator's residue, so that the fractional-N
quantization error is cancelled in the charge pump itself.

```
            ref 250 MHz                                       band[2:0]
                 |                                                |
                 v      cp        +-----+  vctrl   +---------------+---------+   osc   +--------+ clk_out
   k[15:0] ->+---------+--------->| lpf |--------->| vco: 3 starved stages   |---+---->| outbuf |--------> tile
   icode  -->| pfddac  |          +-----+ ^ hold   |      + band_bank        |   |     +--------+  (25 fF)
             | 16 units|<--- vbn,vbp      |        +-------------------------+   |
             +---------+        ^   +------+                                     |
              ^   ^  |          +---| bias |<-- icode[3:0]                        |
         phi0 |   |  | bb           +------+                                     |
              |   |phi1                                                          |
             +-----------+  div   +-----------------+                            |
             |  retime   |<-------| mmd: 4 x div23  |<---------------------------+
             | 2 flops on|        | + range ext.    |<-- ratio[4:0]
             |  the VCO  |<-------+-----------------+        (osc also clocks retime)
             +-----------+
                   | phi0 (clk_div)                 ratio, k, band, icode, hold
                   v                                        ^
             +----------------------------------------------+------------------+
             | deltatile_ctrl (SystemVerilog, reference rate): accumulator,    |
             | residue modulator, shape table, dynamic matching, band search,  |
             | DAC-gain trim, lock detection, start-up sequencer, registers    |
             +-----------------------------------------------------------------+
```

## Results

Every row of the specification (its section 2), its limit, and where it stands. Figures are the
worst over the corners that the row runs at, from the run named under the table; a
'pending' row stands in `signoff/pending` with its figures and reason. Source: **transistors** are
the schematic netlists of the blocks (every local net loaded with 0.15 fF), **model** the
phase-domain model fitted in the same bench run to block simulations at that corner, **logic** the
SystemVerilog in Icarus. Each run of CI (`make test`) prints every figure again.

| Row | Limit | Figure (worst corner) | Source |
|---|---|---|---|
| range_low | <= 3.0 GHz | 2.485 GHz (ff, -40 C) | transistors (ring bench) |
| range_high | >= 6.0 GHz | 7.574 GHz (ss, 125 C) | transistors (ring bench) |
| band_overlap | >= 10 % | 41.18 % (ss, 125 C) | transistors (ring bench) |
| duty_low | >= 45 % | 46.63 % (ss) | transistors (duty bench, 30 seeds, 15 mV an instance) |
| duty_high | <= 55 % | 52.73 % (ff) | transistors (duty bench, 30 seeds) |
| lock_tt | <= 20 ppm | 15.9 ppm (phase error 60.6 ps at the first comparison) | transistors (loop bench, whole deltatile_ctrl co-simulated) |
| lock_all | <= 20 ppm | pending: ff gives no figure (its loop transient stops on 'Timestep too small' at 28.3 ns); ss 3.0 ppm from 56.0 ps, tt 15.9 ppm | transistors (loop bench) |
| ref_spur | <= -35 dBc | pending: as lock_all for ff; tt -46.2, ss -49.3 dBc | transistors (loop bench) |
| power | <= 30 mW | pending: the power bench's preset stops at channel 24 (the lock probe's first divider cycle 8 VCO periods short); 0.666 mW at channel 16+1/8, tt, from the same bench (R5) | transistors (power bench) |
| model_step | <= 20 % | pending: tt 6.0 %, ss 14.6 %; ff no figure (the step transient stops on 'Timestep too small' at 12.4 ns) | transistors and model (step bench) |
| bw_low | >= 3 MHz | 3.15 MHz (ss, channel 20+1/64) | model (model bench) |
| bw_high | <= 8 MHz | 7.79 MHz (tt) | model |
| peaking | <= 2 dB | 0.71 dB (ff, channel 22+1/64) | model |
| settle | <= 1000 ns | pending: 3404 ns (ss); tt 2580, ff 1940 ns: the filter's zero sets a slow tail | model |
| jitter | <= 5 ps | 3.45 ps (tt), an estimate from simulated sensitivities and device noise | model (noise estimate, docs/noise.md) |
| frac_spur | <= -35 dBc | pending: -27.3 dBc (ss); tt -30.9, ff -32.8 dBc; -32.2 dBc at tt even at the exact DAC gain: the units' spread limits it | model (30 seeds of the measured unit spread) |
| qn_suppression (stretch) | >= 20 dB | 31.1 dB (tt) | model |
| jitter_stretch (stretch) | <= 4 ps | 3.45 ps (tt), estimate | model |
| logic_bench | 0 | 0 failed checks (15 cases; every trim case within 1.1 % of exact cancellation) | logic (bench logic, loops closed around a real-number model) |
| logic_cases | >= 8 | 15 | logic |
| logic_cal_refused | >= 1 | 2 | logic |
| logic_reset | 0 | 0 | logic (Icarus reset test) |
| flow_route ... flow_hold_fast (6 rows) | 0, >= 5 %, >= 0 ps | pending: the OpenROAD flow of the logic is not built | flow |

Every figure in the table comes from **CI1**: `.ci/run` on a clean clone of commit 9facea8 with
shared/ beside it and an empty HOME, whose `signoff run signoff/deltatile.toml -j 8` started at
09:31 UTC on 2026-12-19 (run folder build/signoff/deltatile of that clone, not committed), but
power's 0.666 mW (R5). Its verdict was SIGNOFF OPEN: the spec group 14 of 26 items passed, every
failing one on the pending list; the faults 3 of 3 caught. The runs below were made while the design changed, each `signoff sim
signoff/deltatile.toml BENCH --corner C` with the rows' `--at` points; CI1 gave the same figures
where the design had not changed since (ring, duty, loop at tt and ss):

- R1: ring, tt, ss, ff at -40 and 125 C, 08:15 to 08:28 UTC, commit 9fc0ee7. f_low / f_high /
  overlap: tt -40 C 1.614 / 11.611 GHz / 57.07 %, tt 125 C 1.455 / 9.284 / 56.12 %, ss -40 C 1.040 /
  9.357 / 42.91 %, ss 125 C 0.948 / 7.574 / 41.18 %, ff -40 C 2.485 / 13.910 / 69.31 %, ff 125 C
  2.227 / 11.084 / 68.55 %.
- R2: duty at tt, ss, ff, 08:01 to 08:10 UTC, commit 537f6d1 (the ring and buffer as now drawn):
  tt 47.89 to 52.32 %, ss 46.63 to 51.82 %, ff 48.82 to 52.73 % (mean less and plus 3 sigma).
- R3: loop at tt and ss, frac = 16.125, 09:08 UTC, commit 0e8f9eb (with the trim's edits of db2a380
  then in the tree, which do not act within the run): tt 15.9 ppm, -46.2 dBc, frac_sideband -52.8 dBc,
  phase0 60.6 ps, band 4, icode 6, 1437 s; ss 3.0 ppm, -49.3 dBc, -56.5 dBc, 56.0 ps, band 6, icode
  4, 1324 s; 527 transistors, 407 ns, the machine loaded by CI's run from 09:28 UTC.
- R4: loop at ff, frac = 16.125, 08:45 UTC, commit fa54965 (with the pfd cell's bb replica as then
  being redrawn): the presets ran, the loop transient stopped on 'Timestep too small' at 28.3 ns. The
  development run quoted is `tclsh benches/loop.tcl` with the signoff environment set by hand, 08:02
  UTC, before the filter started at its lock voltage.
- R5: power at frac = 24 (stopped in its preset) and, as a check of the bench, at 16.125, tt,
  07:30 to 08:06 UTC, commits 537f6d1 and before.
- R6: step at tt (07:35 UTC, commit 12bf73f, before the model had the filter's third pole; the same
  data compared again with it gives 7.7 %) and ss (08:03 UTC, commit a2e912f); ff (08:00 UTC) stopped.
- R7: model at tt 08:26 UTC (commit db56b1b), ss 07:49 UTC (825f87b), ff 08:00 UTC (537f6d1), each
  with the filter of today (C1 800 pF, R2 1 kohm, C3 1.6 pF). frac_spur at tt from the model run of
  08:51 UTC (commit d260226, bb's replica redrawn), which gave the same other rows.
- R8: model at tt, 08:21 UTC, commit c3ebc09 (the resized ring): jitter_ps 3.4507; the stand-alone
  noise estimate through a first-order 5 MHz loop gives 3.15 ps (docs/noise.md).
- R9: logic, 09:06 UTC, commit 0e8f9eb with the trim of commit db2a380 (then uncommitted): failures 0,
  cases 15, cal_refused 2 (no band reaches the channel; the trim saturates), reset_unknowns 0, the
  SystemVerilog loop model's phase step within 2.4 % of model/pll.py's.

![Ring tuning curves at tt, -40 and 125 C](docs/plots/tuning_tt.png)

![Lock transient at tt, channel 16+1/8](docs/plots/lock_tt.png)

![Reference phase step at tt: transistors against the model](docs/plots/step_tt.png)

![Phase noise by source at 4.00390625 GHz, tt (estimate)](docs/plots/phase_noise_tt.png)

The plots are made by committed scripts from the runs named in their titles: `make plots
RUN=DIR RUNNAME=...` (scripts/plot_tuning.py from the ring bench's `ring_curves.csv`,
scripts/plot_lock.py from the loop bench's `loop_cycles.csv`), `make plot-step STEPRUN=DIR
STEPNAME=...` (scripts/plot_step.py from the step bench's `step_compare.csv`) and `make noise`
(scripts/plot_noise.py from `noise_by_source.csv`).

## The loop on transistors

The loop bench (benches/loop.tcl above benches/lib/loopdeck.tcl) builds the whole loop deck from
the corner's header and the leaf cells: all seven blocks as transistors (spice/deltatile_core.sp),
the reference as a 250 MHz source with 20 ps edges behind 200 ohm, and the whole `deltatile_ctrl`
co-simulated from rtl/ in d_cosim (rtl/ctrl_cosim.sv), its band-override register preset to the
band that the bench's own band search picked, every output (ratio, k, band, icode, hold) reaching
the core through a drvi inverter, bb from the core into the logic. Before the run it measures, at
its own corner: the pump's control window, the band and control voltage for the channel (ring
decks with the real loads), the bias operating point, and the lock point (a short run of the deck
with the pump held, whose comparisons' charge gives the offset where it is zero, and the step per
unit of k). The reference then comes 56 ps late against that lock point at every comparison until
the loop acts, and the run lasts 36 settling periods and the 64-period window (407 ns, 527
transistors). Where the time goes (benches/dev/loop_profile.tcl, docs/failures/loop-run-cost.md):
no block forces smaller steps; the cost is the largest step (a fiftieth of the VCO period) times
about 3.5 Newton iterations a point times the transistors, so it was cut by a shorter run: the
filter's C1 at 800 pF (a smaller slow tail), 36 settling periods in place of 76, and the filter
started at its voltage in lock.

The per-band pump currents (rtl/icode_table.svh, the one table that the logic's reset values, the
model and the benches read) are 6 7 8 6 6 5 4 3 for bands 0 to 7, chosen by the model at tt, ss
and ff (model/icode_table.py) to hold the bandwidth between 3.2 and 7.8 MHz in every band.

**The reference spur's margin.** Each comparison dips cp by about 3 mV for about a nanosecond (the
down units from phi0 to the reference edge, then the up pulse gives the charge back). With R2 of
100 ohm its pole was at 80 GHz and only C2 filtered the dip, which left the spur 1.1 to 1.9 dB
inside its limit (-36.1 to -36.9 dBc). R2 of 1 kohm and C3 of 1.6 pF now make a real pole at
100 MHz, and the development runs gave -45.9 dBc (tt), -49.3 dBc (ss) and -41.3 dBc (ff). The
margin scales with the dip's charge (the lock offset, Iup x Tup), with C2 and C3 and with the
ring's gain; a smaller lock offset or a sample-and-hold between the pump and the ring (Meninger,
section 5.3.4) would widen it further.

**The fractional ripple.** At 16+1/8 the pfddac over-cancels by 4 to 8 % (its DAC gain from the
model bench's charge deck, spice/pfddac.sp's comments), and phi1 follows phi0 by 0.8 % less than a
VCO period; the loop bench prints the 31.25 MHz sideband as `frac_sideband_dbc` (-51.8 dBc at tt
in the development run).

## The model

The phase-domain model (model/pll.py; Meninger, sections 4.1.4 and 5.2) is the charge box of each
reference period with the residue, the split and its dynamic matching, the DAC's gain and bend and
its unit mismatch, the filter as its exact RC network (R1 C1 C2 and the third pole R2 C3), and the
VCO as a phase integrator with the band's measured curve; it gives the sampled-loop transfers
(bandwidth, peaking, noise shaping) and a time-domain run (steps, settling, spurs). The model bench
(benches/model.tcl, bench `model`) measures every parameter at its corner in the same run: the ring
in every band with its real loads, the unit current at every icode and the up source, the charge
per comparison against k (benches/model/charge.tcl), the unit spread from 30 fixed seeds with
delvtrand of 15 mV an instance (benches/model/mismatch.tcl), and R and C with rfac and cfac; at tt
it also runs the noise estimate. The same script as bench `step` goes on to a phase step of the
corner's whole transistor loop and compares the two responses once a reference period. `make model
CORNER=ss` runs both at one corner.

**What stays open.** settle: the 5 % step's slow tail is set by the filter's zero (R1 C1), and no
filter of the scan (model/filter_scan.py) met peaking and settle together at tt and ss
(docs/failures/model-settle-slow-zero.md). frac_spur: the units' spread under the specification's
mismatch is 22 to 34 % one sigma (single 2-fin instances), and the DAC-gain trim must see bb's
decision point inside the lock range (docs/failures/pfd-bb-decision-point.md); with the exact gain
the model gives -32.2 dBc at tt (run of 08:51 UTC), so the units also need drawing for matching
(pending `pump_matching`).

## Noise

The jitter row is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so benches/model/noise.tcl measures the ring's impulse sensitivity from 36 charge
kicks in one transient and each block's device noise with .noise at its bias points, and
model/noise.py shapes them through the loop and integrates from 100 kHz to 100 MHz (docs/noise.md).
The up pulse's width dominates (the reset delay's own device, and the bias reference that sets its
current), then the ring. `make noise` runs it alone, in about 230 s of one core.

## The logic

`deltatile_ctrl` (rtl/, one module a file; the register map is the comment block of rtl/regs.sv):
the accumulator, the residue modulator with the shape-mismatch table, dynamic matching of the 16
units (a register bit turns it off), band search, the DAC-gain trim (against bb's duty at a
calibration fraction; it saturates and says so), lock and loss-of-lock detection, the start-up
sequencer (any failure parks the loop with hold = 1 and raises cal_failed) and the registers. Its
reset values are a working default. The bench `logic` (benches/logic.tcl, `make logic`) closes its
loops around a real-number model of the analog loop in SystemVerilog with the phase-domain model's
equations and tt parameters (model/params_tt.json), checks that model's phase step against
model/pll.py's, runs 15 cases and the Icarus reset test. The OpenROAD flow is not built yet.

## Matching

Under the specification's mismatch (15 mV of threshold an instance; the kit's offset is per
instance, so fins do not average it), single instances were the weak points. The ring's starving
and replica devices and the output buffer's first stages are now drawn as several parallel
instances (docs/failures/duty-single-instances.md), which brought the 6 GHz duty to 46.6 to 52.7 %
at three sigma. The pump is not yet: the model bench's 30 seeds give units 22 to 34 %, the up
source against sixteen units 47 to 75 % and the bias's unit current 48 to 69 % (one sigma, tt, ss,
ff), which spreads the lock offset and the bandwidth (pending `pump_matching`).

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). CI runs `signoff run signoff/deltatile.toml` whole, once per landing. Its last
line is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason. The limits are the specification's, locked in
`signoff/deltatile.limits.toml` (an equal copy of the shared lock). The configuration holds three
of the specification's four planted faults, each a patch applied to a copy (tests/faults/):
`logic_band_compare` (the band search's comparison turned round, caught by logic_bench),
`lpf_caps_swapped` (the filter's C1 and C2 drawn with each other's values, caught by the model's
jitter row: peaking 42.9 dB and 63.7 ps on a patched copy at tt) and `outbuf_half_pullup` (the
buffer's last pull-up at half its fins, caught by duty_low: 44.17 % on a patched copy at tt). The
fourth, in the logic's layout, waits for the flow.

## Set-up and use

On a fresh machine of this kind, from the project's root:

    make loop      # the whole loop on transistors, typical corner, channel 16+1/8, near lock
    make test      # the whole check: the project's tests, then signoff run, whole

`make loop CORNER=ss FRAC=16.125`, `make blocks CORNER=ff` (the ring at -40 and 125 C and the duty
bench with its 30 mismatch seeds) and `make model CORNER=ss` (the model bench and the step bench)
take a corner (tt, ss, ff) and a channel (N+F, N from 12 to 24). A corner that does not exist, a
channel outside that range, or a word where a number belongs stops with a clear error before any
simulation, and overwrites nothing. `make power` (channel 24, tt), `make logic` (the logic's
self-checking bench; its OpenROAD flow is not built yet) and `make noise [CORNER=tt]` (the noise
estimate alone) complete the set. Each leaves its run under `build/`.

`.ci/run` installs what the project uses (Debian's tcl, tcllib and make; NumPy, SciPy, matplotlib
and pytest from PyPI), netlists the schematics from source and runs `make test`.

### What a run costs

Measured on this kind of machine (one thread an ngspice run; ASAP7's BSIM-CMG through OSDI), in
processor time of one core, from CI1, where every bench ran at once on 8 cores (each takes less
alone: the figures in brackets are from the runs R1 to R9):

- loop (one corner): presets of about 205 s (ring decks, bias, lock probe) and one transient of the
  whole loop, 527 transistors, 407 ns: 1475 s at tt and 1353 s at ss, inside the bench's budget of
  25 minutes of one core but with little room on a loaded machine (878 s and 869 s in development
  runs on the 444-transistor deck before the ring and buffer were drawn for matching; 1788.6 s at
  tt for 566.6 ns before the run was shortened).
- ring: 220 to 286 s a corner-temperature point, 1476 s over the six (940 s in R1); 32 transients
  a point, four points a band, a largest step of 2 ps (1.2 ps in band 7), which the loads' edges
  need (docs/failures/ring-load-edge-step.md).
- duty: 334 to 380 s a corner (30 seeds; 220 to 272 s in R2). power: about 690 s (at 16+1/8, R5).
- model: 1013 s at tt (the noise estimate about 300 s of it), 658 s at ss, 744 s at ff. step: 1660 s
  at tt and 1552 s at ss (two transients of the whole loop, with and without the step, since the
  loop still drifts from its start: docs/failures/model-step-start-drift.md).
- logic: 482 s (15 Icarus runs of the whole deltatile_ctrl around the real-number loop model, the
  step comparison, the reset test).
- `make test`: the project's tests (about a minute, 460 checks), then `signoff run` whole: every
  bench at every corner and point, and the three faults' reruns of their rows. In CI1 the whole `.ci/run` took about 54 minutes of
  wall time on 8 cores (the spec group 2081 s, the faults 1039 s), about 16,000 s (4.5 hours) of
  processor time: over the 30 minutes that CI aims at, and a 2-core machine would need well over 2
  hours, beyond the 120 minutes that CI must end within (pending `ci_cost`: the step bench's two
  whole-loop transients a corner, the loop bench and the model bench are the largest shares).

## Layout of the project

| Path | What |
|---|---|
| `xschem/cells/` | leaf cells, xschem schematics; `xschem/symbols/` the ASAP7 device symbols |
| `spice/` | the SPICE levels above the leaves: vco, mmd, retime, pfddac, deltatile_core |
| `rtl/` | the logic, SystemVerilog: `deltatile_ctrl` and its parts (register map in `regs.sv`), `ctrl_cosim` for d_cosim, the per-band table `icode_table.svh` |
| `benches/` | signoff's command benches (`ring.tcl`, `loop.tcl`, `duty.tcl`, `power.tcl`, `model.tcl` for model and step, `logic.tcl`), their helpers (`lib/` with the loop deck library `loopdeck.tcl`, `ring/`, `duty/`, `model/`, `logic/`), block development benches (`dev/`) |
| `dev/` | the behavioural development loop (not a sign-off bench) |
| `model/` | the phase-domain model (`pll.py`), the noise estimate (`noise.py`), the trim in Python, the model bench's figures, the per-band table's generator, the loop design (NumPy, SciPy) |
| `scripts/` | netlisting, corner headers, argument checks, plots |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | the project's tests (`tests/run.tcl`), `tests/cases/` inputs the project writes |
| `docs/` | conventions, blocks and ports, the noise estimate (`noise.md`), failure notes, plots |

See `docs/conventions.md` for how a block is drawn, netlisted and simulated.
