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

How it works, block by block, and why: [How deltatile works](docs/design.md). Every run named
below, with its commit, date, verdict and cost: [the record of runs](docs/runs.md).

## Results

Every row of the specification (its section 2), its limit, and where it stands. Figures are the
worst over the corners that the row runs at, from the run named under the table; a
'pending' row stands in `signoff/pending` with its figures and reason. Source: **transistors** are
the schematic netlists of the blocks (every local net loaded with 0.15 fF), **model** the
phase-domain model fitted in the same bench run to block simulations at that corner, **logic** the
SystemVerilog in Icarus (the trim's five full cold starts in Verilator), **flow** the logic routed by the kit's stock OpenROAD flow and timed with
its extracted parasitics. Each run of CI (`make test`) prints every figure again.

| Row | Limit | Figure (worst corner) | Source |
|---|---|---|---|
| range_low | <= 3.0 GHz | 2.483 GHz (ff, -40 C) | transistors (ring bench) |
| range_high | >= 6.0 GHz | 7.414 GHz (ss, 125 C) | transistors (ring bench) |
| band_overlap | >= 10 % | 40.36 % (ss, 125 C) | transistors (ring bench) |
| duty_low | >= 45 % | 46.64 % (ss) | transistors (duty bench, 30 seeds, 15 mV an instance) |
| duty_high | <= 55 % | 52.73 % (ff) | transistors (duty bench, 30 seeds) |
| lock_tt | <= 20 ppm | 18.74 ppm (first phase error 54.2 ps) | transistors (loop bench, whole deltatile_ctrl co-simulated) |
| lock_all | <= 20 ppm | 18.74 ppm (tt, from 54.2 ps); ss 17.59 (52.0 ps), ff 0.43 ppm (56.3 ps) | transistors (loop bench) |
| ref_spur | <= -35 dBc | -38.53 dBc (ff); tt -44.91, ss -47.10 dBc | transistors (loop bench) |
| power | <= 30 mW | 0.703 mW (tt, channel 24, the window locked: band 6, 127 ppm) | transistors (power bench, every block on its own supply) |
| model_step | <= 20 % | 4.78 % (tt); ss 0.85, ff 2.78 % | transistors and model (step bench) |
| bw_low | >= 3 MHz | 3.975 MHz (ff); at every crossing of the supply's and the temperature's ends at least 3.775 MHz (ss, 0.735 V, 125 C) | model (model bench) |
| bw_high | <= 8 MHz | 7.438 MHz (ss); at every crossing at most 7.390 MHz (ss, 0.665 V, 125 C) | model |
| peaking | <= 2 dB | 0.68 dB (ff); at every crossing at most 0.69 dB (ff, 0.735 V, -40 C) | model |
| settle | <= 1000 ns | 880 ns (tt, ff); ss 876 ns, with the fast-lock mode | model |
| jitter | <= 5 ps | 2.74 ps (tt), an estimate from simulated sensitivities and device noise (at channel 16+1/64 the trim holds its word in lock, its dither off) | model (noise estimate, [The jitter estimate](docs/noise.md)) |
| frac_spur | <= -35 dBc | -43.98 dBc (ss); tt -48.37, ff -48.45 dBc, after the trim's cold start, the worst of 30 seeds | model (30 seeds of the measured unit spread) |
| qn_suppression (stretch) | >= 20 dB | 35.83 dB (ff); tt 36.20, ss 36.11 dB | model |
| jitter_stretch (stretch) | <= 4 ps | 2.74 ps (tt), estimate | model |
| logic_bench | 0 | 0 failed checks (34 cases; 4 checks of 3 cases listed misses: dp_hi's two, pending trim_range; cold's and hop_across's band at a tie of two bands, pending logic_band_ties) | logic (bench logic, loops closed around a real-number model) |
| logic_cases | >= 8 | 34 | logic |
| logic_cal_refused | >= 1 | 4 | logic |
| logic_reset | 0 | 0 | logic (Icarus reset test) |
| flow_route | 0 | 0 violations | flow (bench flow, the routed logic) |
| flow_derate | >= 5 % | 5.000 % (measured, early and late, both corners) | flow |
| flow_setup_slow | >= 0 ps | +78.64 ps (the project's own row flow_setup_slow_margin holds it at +50) | flow (SS Liberty, 0.63 V, 100 C) |
| flow_hold_slow | >= 0 ps | +48.08 ps | flow (SS Liberty) |
| flow_setup_fast | >= 0 ps | +186.38 ps | flow (FF Liberty, 0.77 V, 0 C) |
| flow_hold_fast | >= 0 ps | +11.06 ps | flow (FF Liberty) |

Every figure in the table comes from **W26**: `.ci/run` under /usr/bin/time on a clean clone of
commit 1ab2317 with shared/ beside it (without write bits), an empty HOME and CI=true, the machine
to itself, 2026-12-23, signoff 19:30:34 to 20:43:29 UTC: **SIGNOFF PASS**, spec 30 of 30 items in
3582 s (the specification's rows and the project's own flow_setup_slow_margin, bw_low_range,
bw_high_range and peaking_range), faults 4 of 4 in 792 s; its tests 1177 passed, 6 failed: ds-design
and the routed logic's picture, which ask for the datasheet and the picture to be made again from a
whole run of the design (made from W26 in the commits after it), and four whose expectations held
the code table before it (ds-6, reset-4 and reset-6) or the sweep's plan before the crossings
(wireload-5), mended after it.
Against W24 the bias's reference is a beta multiplier of two threshold flavours (nmos_rvt against
nmos_slvt over 92 kohm x rfac, +11 % from -40 to 125 C, where the PTAT reference rose 73 %), and
the per-band code table is its generator's over the fifteen points of the operating range, 5 6 6
5 5 5 6 5: the bandwidth rows now hold at every crossing of 0.665 and 0.735 V with -40 and 125 C
(3.775 to 7.390 MHz, peaking at most 0.69 dB; W24's design gave up to 11.21 MHz and down to 2.75
MHz there: [the failure note](docs/failures/bandwidth-over-range.md)). The model bench at a crossing
measures only what those rows read (the window, the codes' DC law, the ring, the filter). The
transistor rows moved with the pump's current: lock_tt 18.74 ppm (W24 18.05; the unit current at tt
some 11 % lower), lock_all at ss 17.59 (W24 17.97), ref_spur -38.53 dBc at ff (W24 -37.97), the
control window wider at ss (0.1638 to 0.5005 V against 0.1886 to 0.4717), so range_high 7.414 GHz
and band_overlap 40.36 % (W24 7.198 GHz, 32.85 %). The logic bench lists two more checks: cold's
and hop_across's channels stand at ties of two bands on the new parameters (pending
logic_band_ties). Still open: the up source against sixteen units (6.2 % at tt, 4.5 at ss, 6.3 at
ff, 5 % asked: pending pump_matching), the logic bench's dp_hi (trim_range; dp_lo's word passed
its 1 % in W26, one draw of its scatter), and the rows listed in signoff/pending. W27, `.ci/run`
on a clean clone of commit 75d4833 (the datasheet, plots and tests made after W26), gave SIGNOFF
PASS with every test passed (1188) and every figure W26's, in 1:14:44 and 30,855 s; W28, the same
after the review's mend of model/pll.py (commit 627cffd), every figure W26's again, made the
datasheet. The record:
[W26](docs/runs.md#w26-the-whole-run-of-the-results-table).

## Plots

![Ring tuning curves at tt, -40 and 125 C](docs/plots/tuning_tt.png)

![Lock transient at tt, channel 16+1/8](docs/plots/lock_tt.png)

![Reference phase step at tt: transistors against the model](docs/plots/step_tt.png)

![Phase noise by source at 4.00390625 GHz, tt (estimate)](docs/plots/phase_noise_tt.png)

![The routed logic](docs/plots/logic_layout.png)

The lock, step and phase-noise plots and the routed logic are drawn from W26, the tuning plot from T16
(`make tuning`'s ring runs at tt, 2026-12-23, commit 647775e, the design of W26): [the plots'
runs](docs/runs.md#the-plots-runs). model/params_*.json and model/params_range/*.json come from
the model bench's development runs of 2026-12-23 18:47 UTC on W26's design, the same numbers as
W26's own model bench runs.

## Set-up and use

On a fresh machine of this kind, from the project's root:

    make loop      # the whole loop on transistors, typical corner, channel 16+1/8, near lock
    make test      # the whole check: the project's tests beside signoff run, whole

`make loop CORNER=ss FRAC=16.125`, `make blocks CORNER=ff` (the ring at -40 and 125 C and the duty
bench with its 30 mismatch seeds) and `make model CORNER=ss` (the model bench and the step bench)
take a corner (tt, ss, ff) and a channel (N+F, N from 12 to 24). A corner that does not exist, a
channel outside that range, or a word where a number belongs stops with a clear error before any
simulation, and overwrites nothing. `make power` (channel 24, tt), `make logic` (the logic's
self-checking bench, then its stock OpenROAD flow, bench `flow`, under build/logic and build/flow)
and `make noise [CORNER=tt]` (the noise estimate alone) complete the set. Each leaves its run under
`build/`. `make plot-layout [FLOWRUN=build/flow FLOWNAME=...]` draws the routed logic
(docs/plots/logic_layout.png) from a run of the flow; the picture records a hash of the layout's
sources (rtl/ and flow/), and tests/test_layout_plot.py fails once they change until it is drawn
again. `make datasheet RUNNAME=W18 [RUN=build/signoff/deltatile]` writes docs/datasheet.md from a
whole signoff run and its record, naming the run by RUNNAME, commit and dates, never by a folder;
it fails, writing nothing, when the name, the run, its record, a row or a figure is missing.
`make costs [RUN=...]` gives every bench run's wall and processor time against its limit.

`make wireload [CORNER=...] [JOBS=N]` runs every transistor bench again with the wire load
doubled, and `make wireload-report BASENAME=... SWEEPNAME=...` writes docs/wireload.md ([How deltatile works](docs/design.md#wire-load-sensitivity)
says how; CI runs the 0.15 fF check, not the sweep). The wire-load report (docs/wireload.md) is of
an older design: CI4's whole signoff run at 0.15 fF (commit d778707) and the sweep W2 at 0.30 fF
(commit 6dc993d), both of 2026-12-19, before the trim's LMS, the pump's matching, the pfd's static
chains and the thermometer; the sweep has not been run since.

`.ci/run` installs what the project uses (Debian's tcl, tcllib and make; NumPy, SciPy, matplotlib
and pytest from PyPI), checks the tools that the machine brings (ngspice, xschem, Icarus, Verilator, Yosys,
OpenROAD, the OpenROAD flow under `$FLOW_HOME` and KLayout's Python module under `$PYTHON_EXE`),
netlists the schematics from source and runs `make test`.

The plots: `make tuning`, `make plots`, `make plot-step` and `make noise` ([the plots'
runs](docs/runs.md#the-plots-runs)).

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). CI runs `signoff run signoff/deltatile.toml` whole, once per landing. Its last
line is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason. The limits are the specification's, locked in
`signoff/deltatile.limits.toml` (an equal copy of the shared lock). The configuration holds the
specification's four planted faults, each a patch applied to a copy (tests/faults/), whose first
lines say that it is a deliberate test bug:

- `logic_band_compare`: the band search's comparison turned round; caught by logic_bench.
- `lpf_caps_swapped`: the filter's C1 and C2 drawn with each other's values; caught by jitter.
- `outbuf_half_pullup`: the output buffer's last pull-up at half its fins; caught by duty_low.
- `sdc_ratio_ref_clock`: the ratio outputs' two budget lines of the logic's constraints written
  against the reference in place of phi0; caught by flow_setup_slow.

What each did in the runs: [the planted faults](docs/runs.md#the-planted-faults). The release
check (`signoff run signoff/deltatile.toml --release`) allows nothing open:
[the release check](docs/runs.md#the-release-check-r1-to-r3).

## What CI costs

In W26 (above) the whole `.ci/run` took **1 hour 13 minutes 1 s of wall time and 29,659 s of
processor time** (/usr/bin/time: user 29,449.2 s, system 209.8 s, 676 % of one core on 8): over
the 60 minutes and 26,000 s that the project holds a whole run to (pending ci_cost), inside the
120 minutes that CI must end within, and far over the 30 minutes that the specification aims at.
The twelve crossings of the model bench (192 to 332 s of processor time each, no charge deck) add
3,136 s. The machine ran near W23's speed a core that day (the ring bench at tt and -40 C 86 s of
processor time against W23's 70); on the slower days of W24 and W25 the same decks took twice as
long and more, and W25's step benches stopped at their 90 minutes (W26's took 60 to 63 % of them). W24 took 1 hour 54 minutes 9 s and 47,014 s, W23 57 minutes 13 s and 22,252 s, W14 91
minutes 10 s and 34,107 s. On 2 cores the 29,659 s would need some 250 minutes, over CI's 120
(about 13,000 s fits: pending ci_two_cores). Every bench run's cost against its limit (`make
costs RUN=...`), and the record of every run's cost: [What a run costs](docs/runs.md#what-a-run-costs).

## Documents

| Document | What |
|---|---|
| [How deltatile works](docs/design.md) | the design block by block: the loop on transistors and its bench, the pump currents, the reference spur, the fractional ripple, fast lock, the model, the noise estimate, the logic, the DAC-gain trim, the logic's layout and constraints, matching, the wire load |
| [The record of runs](docs/runs.md) | every named run (CI1 to CI4, CI6, CI9, CI10, W1, W2, W7 to W28, R1 to R3, F3, L1, L2, T1 to T16): commits, dates, verdicts, the planted faults' figures, the release check, what each run costs |
| [The datasheet](docs/datasheet.md) | generated by `make datasheet` from a whole signoff run: features, pins, register map, conditions, every row with its margin, power by block |
| [The jitter estimate](docs/noise.md) | how the jitter row is estimated from simulated sensitivities and device noise |
| [Port notes](docs/port-notes.md) | what changed from the 0.18 um PFD/DAC prototype of Meninger's thesis (chapters 6 and 7), and why |
| [The wire load doubled](docs/wireload.md) | every row at 0.15 fF and at 0.30 fF of wire load (generated by `make wireload-report`), of an older design than the results table's: CI4's and W2's of 2026-12-19 |
| [Design conventions](docs/conventions.md) | how a block is drawn, netlisted and simulated |
| [Blocks and ports](docs/blocks.md) | the block contract as built |
| [Failure notes](docs/failures/) | notes on the failures met in the design's runs, with their causes |

Where each part of the project lies: [Design conventions](docs/conventions.md#layout-of-the-project).
