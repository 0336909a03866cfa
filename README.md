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
| range_high | >= 6.0 GHz | 7.198 GHz (ss, 125 C) | transistors (ring bench) |
| band_overlap | >= 10 % | 32.85 % (ss, 125 C) | transistors (ring bench) |
| duty_low | >= 45 % | 46.64 % (ss) | transistors (duty bench, 30 seeds, 15 mV an instance) |
| duty_high | <= 55 % | 52.73 % (ff) | transistors (duty bench, 30 seeds) |
| lock_tt | <= 20 ppm | 18.05 ppm (first phase error 54.4 ps) | transistors (loop bench, whole deltatile_ctrl co-simulated) |
| lock_all | <= 20 ppm | 18.05 ppm (tt, from 54.4 ps); ss 17.97 (51.8 ps), ff 1.04 ppm (57.5 ps) | transistors (loop bench) |
| ref_spur | <= -35 dBc | -37.97 dBc (ff); tt -44.01, ss -47.20 dBc | transistors (loop bench) |
| power | <= 30 mW | 0.701 mW (tt, channel 24, the window locked: band 6, 146 ppm) | transistors (power bench, every block on its own supply) |
| model_step | <= 20 % | 4.34 % (tt); ss 0.76, ff 2.71 % | transistors and model (step bench) |
| bw_low | >= 3 MHz | 4.230 MHz (ss) | model (model bench) |
| bw_high | <= 8 MHz | 7.851 MHz (ss) | model |
| peaking | <= 2 dB | 0.64 dB (ff) | model |
| settle | <= 1000 ns | 880 ns (ff); tt 872, ss 868 ns, with the fast-lock mode | model |
| jitter | <= 5 ps | 2.61 ps (tt), an estimate from simulated sensitivities and device noise (at channel 16+1/8 the trim holds its word in lock, its dither off) | model (noise estimate, [The jitter estimate](docs/noise.md)) |
| frac_spur | <= -35 dBc | -47.68 dBc (ff); tt -55.36, ss -48.01 dBc, after the trim's cold start, the worst of 30 seeds | model (30 seeds of the measured unit spread) |
| qn_suppression (stretch) | >= 20 dB | 35.43 dB (ff); tt 36.30, ss 36.40 dB | model |
| jitter_stretch (stretch) | <= 4 ps | 2.61 ps (tt), estimate | model |
| logic_bench | 0 | 0 failed checks (25 cases; 3 checks of 2 cases listed misses, pending trim_range) | logic (bench logic, loops closed around a real-number model) |
| logic_cases | >= 8 | 25 | logic |
| logic_cal_refused | >= 1 | 3 | logic |
| logic_reset | 0 | 0 | logic (Icarus reset test) |
| flow_route | 0 | 0 violations | flow (bench flow, the routed logic) |
| flow_derate | >= 5 % | 5.000 % (measured, early and late, both corners) | flow |
| flow_setup_slow | >= 0 ps | +83.29 ps | flow (SS Liberty, 0.63 V, 100 C) |
| flow_hold_slow | >= 0 ps | +57.59 ps | flow (SS Liberty) |
| flow_setup_fast | >= 0 ps | +212.53 ps | flow (FF Liberty, 0.77 V, 0 C) |
| flow_hold_fast | >= 0 ps | +11.99 ps | flow (FF Liberty) |

Every figure in the table comes from **W18**: `.ci/run` under /usr/bin/time on a clean clone of
commit c214c24 with shared/ beside it (without write bits), an empty HOME and CI=true, the machine
to itself, 2026-12-22 07:43:57 to 08:39:20 UTC (signoff 07:44:05 to 08:39:20): **SIGNOFF PASS**,
spec 26 of 26 items in 2767 s, faults 4 of 4 in 548 s; its tests 1028 passed, 1 failed (ds-design,
which asks for the datasheet to be made again from a whole run of the design: this commit's is,
from W18). Against W16 the pump's bias draws its icode branches as a thermometer (sixteen single
branches steered by a tree of pass switches: the icode law rises at every step on every die, least
step over the 30 seeds +0.33, +0.30 and +0.34 LSB at tt, ss and ff, the model bench's law line),
with model/params_*.json made again on it; the other rows moved with the new cells and the new
mismatch draws (lock_tt 17.73 to 17.98 ppm, frac_spur at tt -60.27 to -55.42 dBc). Still open: the
up source against sixteen units (5.5 % at tt, 4.5 at ss, 5.9 at ff, one sigma over 30 seeds, 5 %
asked: pending pump_matching), the logic bench's dp_lo and dp_hi cases (trim_range), the dither's
phase after a slip at N >= 21 (dither_phase_wrap) and the SDC's lock-point budget against W18's
die tables (sdc_l0_spread). W19, the same `.ci/run` on a clean clone of the commit with W18's datasheet and documents (a622ddf), passed whole: SIGNOFF PASS, every test passed, 57 minutes 48 s and 22,936 s, every row's figure W18's. The record: [W18](docs/runs.md#w18-the-whole-run-of-the-results-table).

## Plots

![Ring tuning curves at tt, -40 and 125 C](docs/plots/tuning_tt.png)

![Lock transient at tt, channel 16+1/8](docs/plots/lock_tt.png)

![Reference phase step at tt: transistors against the model](docs/plots/step_tt.png)

![Phase noise by source at 4.00390625 GHz, tt (estimate)](docs/plots/phase_noise_tt.png)

![The routed logic](docs/plots/logic_layout.png)

The lock, step and phase-noise plots are drawn from W18; the routed logic from W19's flow (rtl/
and flow/ have not changed since W14, and W18's and W19's flows printed W14's figures), the tuning plot from T13
(`make tuning`'s ring runs at tt, 2026-12-22, commit fa7fdf6, on the cells that W18 ran: the pump's
window sets the curves' ends): [the plots'
runs](docs/runs.md#the-plots-runs).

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

In W18 (above) the whole `.ci/run` took **55 minutes 23 s of wall time and 21,715 s of processor
time** (/usr/bin/time: user 21,585.7 s, system 129.8 s, 653 % of one core on 8): inside the 60
minutes and 26,000 s that the project holds a whole run to, and inside the 120 minutes that CI
must end within; over the 30 minutes that the specification aims at. W16, on the binary branches,
took 57 minutes 27 s and 22,743 s; W14 91 minutes 10 s and 34,107 s. What took it down from W14,
with no row, corner, seed count or fault dropped: the DAC-gain trim's cold starts of the model (30
seeds or dies a bench run) in NumPy, stepped in lockstep over the dies, bit for bit the scalar
twin's words (model/pll.py Lockstep, model/dac_trim.py DacTrims); the logic bench's four full cold
starts in Verilator, the other cases and the reset test in Icarus; the model and step benches'
independent decks side by side (the noise estimate's measurements beside the fit, the bands'
curves at once, the step's two transients at once with the die table's figures beside them),
those side runs at a lower priority and the model and step benches at niceness 5, so that the loop
bench's one long transient keeps its core (docs/failures/ci-loops-starved.md: a run with every
process at one priority, W15, was stopped at 33 minutes on its way to some 66). The thermometer's
44 more transistors in every deck with the bias did not show in W18's total (a 20 ns piece of the
loop deck with 112 idle transistors added took 27 % longer: docs/failures/pump-mismatch-spread.md);
the model bench's icode law adds some 70 to 83 s a corner. On a machine of this speed with 2 cores
the 21,715 s would need some 181 minutes, over CI's 120 (about 13,000 s fits: pending
ci_two_cores); CI's own run of W16's design on landing took 2805 s, 0.81 of W16's 3447 s, and its run of CI10's commit 1.25 times CI10's (docs/runs.md). Every bench run of
W18 against its limit (`make costs RUN=...`; the longest, the step bench at ff, 48 % of its 90
minutes):

| Group | Bench | Point | Wall (s) | Processor (s) | Limit (min) | Share of limit |
|---|---|---|---|---|---|---|
| spec | step | ff_frac_16.125 | 2585 | 2923 | 90 | 48 % |
| spec | step | tt_frac_16.125 | 2568 | 2759 | 90 | 48 % |
| spec | step | ss_frac_16.125 | 2465 | 2580 | 90 | 46 % |
| spec | loop | ff_frac_16.125 | 2264 | 2081 | 90 | 42 % |
| spec | loop | tt_frac_16.125 | 2077 | 1894 | 90 | 38 % |
| spec | loop | ss_frac_16.125 | 1877 | 1690 | 90 | 35 % |
| spec | model | tt | 935 | 1039 | 45 | 35 % |
| spec | power | tt_frac_24.0 | 917 | 854 | 45 | 34 % |
| spec | model | ff | 793 | 652 | 45 | 29 % |
| spec | flow | tt | 600 | 1658 | 90 | 11 % |
| spec | model | ss | 574 | 557 | 45 | 21 % |
| spec | duty | tt | 182 | 162 | 30 | 10 % |
| spec | duty | ss | 180 | 160 | 30 | 10 % |
| spec | duty | ff | 172 | 159 | 30 | 10 % |
| spec | ring | ss_temp_125 | 140 | 123 | 20 | 12 % |
| spec | ring | ss_temp_-40 | 130 | 115 | 20 | 11 % |
| spec | ring | tt_temp_-40 | 115 | 100 | 20 | 10 % |
| spec | ring | tt_temp_125 | 114 | 101 | 20 | 10 % |
| spec | ring | ff_temp_-40 | 106 | 93 | 20 | 9 % |
| spec | ring | ff_temp_125 | 105 | 92 | 20 | 9 % |
| spec | logic | tt | 52 | 170 | 30 | 3 % |
| fault logic_band_compare | logic | tt | 45 | 118 | 30 | 3 % |
| fault lpf_caps_swapped | model | tt | 545 | 900 | 45 | 20 % |
| fault outbuf_half_pullup | duty | ss | 123 | 123 | 30 | 7 % |
| fault outbuf_half_pullup | duty | tt | 122 | 122 | 30 | 7 % |
| fault outbuf_half_pullup | duty | ff | 116 | 116 | 30 | 6 % |
| fault sdc_ratio_ref_clock | `tclsh flow/port_check.tcl` | - | 27 | 26 | - | - |

Processor time of the spec runs: 19961 s.
Processor time of the fault logic_band_compare runs: 118 s.
Processor time of the fault lpf_caps_swapped runs: 900 s.
Processor time of the fault outbuf_half_pullup runs: 361 s.
Processor time of the fault sdc_ratio_ref_clock runs: 26 s.
Processor time of every bench run and check: 21366 s.

The record of every run's cost: [What a run costs](docs/runs.md#what-a-run-costs).

## Documents

| Document | What |
|---|---|
| [How deltatile works](docs/design.md) | the design block by block: the loop on transistors and its bench, the pump currents, the reference spur, the fractional ripple, fast lock, the model, the noise estimate, the logic, the DAC-gain trim, the logic's layout and constraints, matching, the wire load |
| [The record of runs](docs/runs.md) | every named run (CI1 to CI4, CI6, CI9, CI10, W1, W2, W7 to W19, R1 to R3, F3, L1, T1 to T14): commits, dates, verdicts, the planted faults' figures, the release check, what each run costs |
| [The datasheet](docs/datasheet.md) | generated by `make datasheet` from a whole signoff run: features, pins, register map, conditions, every row with its margin, power by block |
| [The jitter estimate](docs/noise.md) | how the jitter row is estimated from simulated sensitivities and device noise |
| [Port notes](docs/port-notes.md) | what changed from the 0.18 um PFD/DAC prototype of Meninger's thesis (chapters 6 and 7), and why |
| [The wire load doubled](docs/wireload.md) | every row at 0.15 fF and at 0.30 fF of wire load (generated by `make wireload-report`), of an older design than the results table's: CI4's and W2's of 2026-12-19 |
| [Design conventions](docs/conventions.md) | how a block is drawn, netlisted and simulated |
| [Blocks and ports](docs/blocks.md) | the block contract as built |
| [Failure notes](docs/failures/) | notes on the failures met in the design's runs, with their causes |

Where each part of the project lies: [Design conventions](docs/conventions.md#layout-of-the-project).
