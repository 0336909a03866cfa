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
| lock_tt | <= 20 ppm | 6.86 ppm (first phase error 54.5 ps) | transistors (loop bench, whole deltatile_ctrl co-simulated) |
| lock_all | <= 20 ppm | 13.21 ppm (ss, from 54.4 ps); tt 6.86 (54.5 ps), ff 5.54 ppm (55.3 ps) | transistors (loop bench) |
| ref_spur | <= -35 dBc | -39.84 dBc (ff); tt -44.77, ss -47.94 dBc | transistors (loop bench) |
| power | <= 30 mW | 0.701 mW (tt, channel 24) | transistors (power bench, every block on its own supply) |
| model_step | <= 20 % | 5.43 % (tt); ss 0.77, ff 3.86 % | transistors and model (step bench) |
| bw_low | >= 3 MHz | 3.716 MHz (ss); at every crossing of the supply's and the temperature's ends at least 3.444 MHz (ss, 0.735 V, 125 C) | model (model bench) |
| bw_high | <= 8 MHz | 6.651 MHz (ss); at every crossing at most 6.614 MHz (ss, 0.665 V, 125 C) | model |
| peaking | <= 2 dB | 1.53 dB (ff); at every crossing at most 1.55 dB (ff, 0.735 V, -40 C) | model |
| settle | <= 1000 ns | 880 ns (ff); tt 872, ss 868 ns, the hop from 16+1/8 with the fast-lock mode; over every 5 % hop within one band (the project's row settle_hops, pending) 10 of 155 hops at tt, none of 85 at ss and 32 of 229 at ff take longer than 1 us, each with a channel within 5 % (tt) or 15 % (ff) of its band's reach from an end | model |
| jitter | <= 5 ps | 2.74 ps (tt), an estimate from simulated sensitivities and device noise (at channel 16+1/64 the trim holds its word in lock, its dither off) | model (noise estimate, [The jitter estimate](docs/noise.md)) |
| frac_spur | <= -35 dBc | -44.30 dBc (ss); tt -47.81, ff -48.97 dBc, after the trim's cold start, the worst of 30 seeds | model (30 seeds of the measured unit spread) |
| qn_suppression (stretch) | >= 20 dB | 35.57 dB (ss); tt 36.20, ff 36.03 dB | model |
| jitter_stretch (stretch) | <= 4 ps | 2.74 ps (tt), estimate | model |
| logic_bench | 0 | 0 failed checks (34 cases; 3 checks of 2 cases listed misses: dp_hi's two, pending trim_range; hop_across's band at a tie of two bands, pending logic_band_ties) | logic (bench logic, loops closed around a real-number model) |
| logic_cases | >= 8 | 34 | logic |
| logic_cal_refused | >= 1 | 4 | logic |
| logic_reset | 0 | 0 | logic (Icarus reset test) |
| flow_route | 0 | 0 violations | flow (bench flow, the routed logic) |
| flow_derate | >= 5 % | 5.000 % (measured, early and late, both corners) | flow |
| flow_setup_slow | >= 0 ps | +79.86 ps (the project's own row flow_setup_slow_margin holds it at +50) | flow (SS Liberty, 0.63 V, 100 C) |
| flow_hold_slow | >= 0 ps | +51.38 ps | flow (SS Liberty) |
| flow_setup_fast | >= 0 ps | +185.96 ps | flow (FF Liberty, 0.77 V, 0 C) |
| flow_hold_fast | >= 0 ps | +11.85 ps | flow (FF Liberty) |

Every figure in the table comes from **W30**: `.ci/run` under /usr/bin/time on a clean clone of
commit 12b70cc with shared/ beside it (without write bits), an empty HOME and CI=true, the machine
to itself, 2026-12-24, signoff 07:30:26 to 08:39:46 UTC: **SIGNOFF OPEN**, spec 30 of 31 items in 3474 s (the
specification's rows and the project's own flow_setup_slow_margin, bw_low_range, bw_high_range,
peaking_range and settle_hops; settle_hops, the one left, stands in signoff/pending), faults 4 of 4 in 685 s;
its tests 1206 passed, 2 failed: ds-design and the routed logic's picture, which ask for the
datasheet and the picture to be made again from a whole run of the design (made from W30 in the
commits after it).
Against W26 the loop filter's C1 is 300 pF (from 800 pF), R1 1 kohm (965 ohm), the fast-lock
branch's R5 800 ohm (230 ohm) and the per-band code table 5 5 5 5 5 5 5 4, its generator's over the
fifteen points: in the fast-lock mode the pump at icode 15 charges a third of the capacitance, so a
5 % hop within one band settles within 1 us over far more of each band's reach (the model bench's
settle_hops over every such hop: 10 of 155 hops over 1 us at tt, none of 85 at ss, 32 of 229 at
ff, where the 800 pF filter left 55, 11 and 48; [the failure note](docs/failures/settle-hop-band-ends.md)).
The hops still slower have a channel within 5 % (tt) or 15 % (ff) of a band's reach from an end, where the
ring's gain falls; the row stays pending after three recorded attempts. The loop is damped near
1.2 in place of 2, so peaking rises to 1.55 dB at most, and the deck's own start leaves a tail
along the faster zero: the loop bench now settles 160 periods before its window, and lock_ppm
falls to 6.86, 13.21 and 5.54 ppm (W26 18.74, 17.59 and 0.43 after 40). Still open: the pump's one
unit at ff at the channel's icode 5 (10.6 % against 10, pending pump_matching) and its up source
against sixteen units (6.2, 5.1 and 7.1 %, 5 % asked), the logic bench's dp_hi (trim_range), and
the rows listed in signoff/pending. The record:
[W30](docs/runs.md#w30-the-whole-run-of-the-results-table).

## Plots

![Ring tuning curves at tt, -40 and 125 C](docs/plots/tuning_tt.png)

![Lock transient at tt, channel 16+1/8](docs/plots/lock_tt.png)

![Reference phase step at tt: transistors against the model](docs/plots/step_tt.png)

![Phase noise by source at 4.00390625 GHz, tt (estimate)](docs/plots/phase_noise_tt.png)

![The routed logic](docs/plots/logic_layout.png)

The lock, step and phase-noise plots and the routed logic are drawn from W30, the tuning plot from T17
(`make tuning`'s ring runs at tt, 2026-12-24, commit 12b70cc, the design of W30): [the plots'
runs](docs/runs.md#the-plots-runs). model/params_*.json and model/params_range/*.json come from
the model bench's development runs of 2026-12-24 05:45 UTC on W30's design (commit 7e8266a's
tree), the same numbers as W30's own model bench runs; the cells' one change after them, commit
784fd93, is to the lpf cell's comments alone.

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

In W30 (above) the whole `.ci/run` took **69 minutes 24 s of wall time and 28,377 s of processor
time** (/usr/bin/time: user 28,208.2 s, system 168.6 s, 681 % of one core on 8): over the 60
minutes and 26,000 s that the project holds a whole run to (pending ci_cost), inside the 120
minutes that CI must end within, and far over the 30 minutes that the specification aims at. The
loop benches now settle 160 periods before their window (2576 to 3135 s of processor time each);
the twelve crossings of the model bench add some 3,000 s. The same design took 1 hour 23 minutes
25 s and 33,958 s in W31 and 1 hour 29 minutes 33 s and 34,143 s in W33 (the last whole run), the
same figures on the same machine a day later. W26 took 1 hour 13 minutes 1 s and
29,659 s, W24 1 hour 54 minutes 9 s and 47,014 s on a machine about half as fast a core, W23 57
minutes 13 s and 22,252 s. On 2 cores the 28,377 to 34,143 s would need some 240 to 290 minutes, over CI's 120
(about 13,000 s fits: pending ci_two_cores). Every bench run's cost against its limit (`make
costs RUN=...`), and the record of every run's cost: [What a run costs](docs/runs.md#what-a-run-costs).

## Documents

| Document | What |
|---|---|
| [How deltatile works](docs/design.md) | the design block by block: the loop on transistors and its bench, the pump currents, the reference spur, the fractional ripple, fast lock, the model, the noise estimate, the logic, the DAC-gain trim, the logic's layout and constraints, matching, the wire load |
| [The record of runs](docs/runs.md) | every named run (CI1 to CI4, CI6, CI9, CI10, W1, W2, W7 to W33, R1 to R3, F3, L1, L2, T1 to T17): commits, dates, verdicts, the planted faults' figures, the release check, what each run costs |
| [The datasheet](docs/datasheet.md) | generated by `make datasheet` from a whole signoff run: features, pins, register map, conditions, every row with its margin, power by block |
| [The jitter estimate](docs/noise.md) | how the jitter row is estimated from simulated sensitivities and device noise |
| [Port notes](docs/port-notes.md) | what changed from the 0.18 um PFD/DAC prototype of Meninger's thesis (chapters 6 and 7), and why |
| [The wire load doubled](docs/wireload.md) | every row at 0.15 fF and at 0.30 fF of wire load (generated by `make wireload-report`), of an older design than the results table's: CI4's and W2's of 2026-12-19 |
| [Design conventions](docs/conventions.md) | how a block is drawn, netlisted and simulated |
| [Blocks and ports](docs/blocks.md) | the block contract as built |
| [Failure notes](docs/failures/) | notes on the failures met in the design's runs, with their causes |

Where each part of the project lies: [Design conventions](docs/conventions.md#layout-of-the-project).
