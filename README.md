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
             | logic (SystemVerilog, reference rate): accumulator, residue     |
             | modulator (built); shape LUT, band search, DAC-gain trim,       |
             | lock detection, start-up sequencer, registers (to come)         |
             +-----------------------------------------------------------------+
```

## Results

Every row of the specification (its section 2), its limit, and where it stands. Figures are the
worst over the corners that the row runs at, from the run named under the table; 'pending' rows
stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| range_low | <= 3.0 GHz | 2.487 GHz (ff, -40 C) | transistors (ring bench) | RUN1 (ss -40 C: RUNSS) |
| range_high | >= 6.0 GHz | 7.620 GHz (ss, 125 C) | transistors (ring bench) | RUN1 |
| band_overlap | >= 10 % | 41.1 % (ss, 125 C) | transistors (ring bench) | RUN1 |
| duty_low | >= 45 % | pending: the duty bench is not built | transistors | - |
| duty_high | <= 55 % | pending: the duty bench is not built | transistors | - |
| lock_tt | <= 20 ppm | 10.2 ppm (phase error 53.1 ps at the first comparison) | transistors (loop bench) | RUN1 |
| lock_all | <= 20 ppm | pending: tt 10.2 ppm; ss 15.8 ppm, but from a phase error of 16.6 ps, under the 50 ps asked; ff no figure yet (RUN1: its preset stopped; RUNFF: not finished in 40 minutes) | transistors (loop bench) | RUN1, RUNFF |
| ref_spur | <= -35 dBc | pending: ss -36.07 dBc, tt -36.93 dBc; ff no figure yet (as lock_all) | transistors (loop bench) | RUN1, RUNFF |
| power | <= 30 mW | pending: the power bench is not built | transistors | - |
| model_step | <= 20 % | pending: the model and the step bench are not built | transistors and model | - |
| bw_low | >= 3 MHz | pending: the model is not built | model | - |
| bw_high | <= 8 MHz | pending: the model is not built | model | - |
| peaking | <= 2 dB | pending: the model is not built | model | - |
| settle | <= 1000 ns | pending: the model is not built | model | - |
| jitter | <= 5 ps | pending: the model and its noise estimate are not built | model | - |
| frac_spur | <= -35 dBc | pending: the model with the DAC-gain trim is not built | model | - |
| qn_suppression (stretch) | >= 20 dB | pending: the model is not built | model | - |
| jitter_stretch (stretch) | <= 4 ps | pending: the model is not built | model | - |
| logic_bench | 0 | pending: the logic's bench is not built | logic | - |
| logic_cases | >= 8 | pending: the logic's bench is not built | logic | - |
| logic_cal_refused | >= 1 | pending: the logic's bench is not built | logic | - |
| logic_reset | 0 | pending: the whole logic is not built | logic | - |
| flow_route | 0 | pending: the flow script is not built | flow | - |
| flow_derate | >= 5 % | pending: the flow script is not built | flow | - |
| flow_setup_slow | >= 0 ps | pending: the flow script is not built | flow | - |
| flow_hold_slow | >= 0 ps | pending: the flow script is not built | flow | - |
| flow_setup_fast | >= 0 ps | pending: the flow script is not built | flow | - |
| flow_hold_fast | >= 0 ps | pending: the flow script is not built | flow | - |

RUN1 is the signoff run of 2026-12-19 at 02:33 UTC on commit ca5a9f0 (`make signoff`, run folder
build/signoff/deltatile, not committed); RUNFF is `signoff sim signoff/deltatile.toml loop --corner ff
--at frac=16.125` of the same day at 02:43 UTC on that commit with the rerun on a stopped
transient that the ff preset needed (in RUN1 the ff preset stopped with 'Timestep too small'):
its presets ran (band 1, 0.394 V), and its loop transient had not ended when the bench's time-out
of 40 minutes came (now 60).
The ring's figures of RUN1 at all six corner-temperature points (f_low, f_high, overlap):
tt -40 C 1.61 / 11.68 GHz / 56.9 %, tt 125 C 1.46 / 9.34 / 55.9 %, ss 125 C 0.95 / 7.62 / 41.1 %,
ff -40 C 2.49 / 14.00 / 69.2 %, ff 125 C 2.23 / 11.15 / 68.3 %. The ring bench at ss -40 C
stopped in RUN1 on a transient cut short at the end of a deck, which the bench now runs again
(docs/failures/ring-deck-exit-code.md); RUNSS, `signoff sim signoff/deltatile.toml ring --corner
ss` at 03:12 UTC with that fix, gave ss -40 C 1.04 / 9.40 GHz / 42.9 % (and ss 125 C as RUN1).
CI's own run of `make test` prints every figure again.

![Ring tuning curves at tt, -40 and 125 C](docs/plots/tuning_tt.png)

![Lock transient at tt, channel 16+1/8](docs/plots/lock_tt.png)

The plots are made by `make plots RUN=DIR` (scripts/plot_tuning.py from the ring bench's
`ring_curves.csv`, scripts/plot_lock.py from the loop bench's `loop_cycles.csv`) from the run
named in their titles (`make plots RUN=build/signoff/deltatile RUNNAME="RUN1 ..."`).

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). CI runs `signoff run signoff/deltatile.toml` whole, once per landing. Its last
line is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason. The limits are the specification's, locked in
`signoff/deltatile.limits.toml` (an equal copy of the shared lock).

## Set-up and use

On a fresh machine of this kind, from the project's root:

    make loop      # the whole loop on transistors, typical corner, channel 16+1/8, near lock
    make test      # the whole check: the project's tests, then signoff run, whole

`make loop CORNER=ss FRAC=16.125` and `make blocks CORNER=ff` take a corner (tt, ss, ff) and a
channel (N+F, N from 12 to 24). A corner that does not exist, a channel outside that range, or a
word where a number belongs stops with a clear error before any simulation, and overwrites nothing.
`make loop` leaves its run under `build/loop/CORNER-FRAC/`, `make blocks` under `build/blocks/CORNER/`.

`.ci/run` installs what the project uses (Debian's tcl, tcllib and make; NumPy, SciPy, matplotlib
and pytest from PyPI), netlists the schematics from source and runs `make test`.

### What a run costs

Measured on this kind of machine (one thread an ngspice run; ASAP7's BSIM-CMG through OSDI):

- `make loop` (bench `loop`, one corner): under 2 minutes of presets (the pump window, two to
  four ring runs for band search, three to five for the control voltage, the bias operating
  point, an 8 ns probe of the whole deck) and one transient of the whole loop: 428 transistors,
  566.6 ns (76 + 64 reference periods). In RUN1 that transient took 1996 s of one core at tt and
  1848 s at ss: **over the 25-minute budget** of the bench. The same deck ran slower that hour
  than earlier the same day: a fixed 24 ns slice of it took 67 s when first measured and 84 s
  during RUN1, and a run of the same length and options at 01:31 UTC took 1372 s. The run length was
  set from those earlier measurements (2.42 s of one core a nanosecond); it is what the phase
  error's slow tail needs (at 76 periods of settling the tt figure is 10.2 ppm; 84 periods with
  the earlier filter gave 20.4 ppm). Memory stays far below 2 GB (25 saved vectors).
- `make blocks` (bench `ring`, one corner, -40 and 125 C): one to three minutes of one core for
  each temperature (56 transients of about 250 transistors, some of them rerun).
- `make test`: the project's tests (about a minute), then `signoff run` whole: the ring bench at
  six corner-temperature points and the loop bench at three corners in parallel, about 30
  minutes on 8 cores.

## Layout of the project

| Path | What |
|---|---|
| `xschem/cells/` | leaf cells, xschem schematics; `xschem/symbols/` the ASAP7 device symbols |
| `spice/` | the SPICE levels above the leaves: vco, mmd, retime, pfddac, deltatile_core |
| `rtl/` | the logic, SystemVerilog |
| `benches/` | signoff's command benches (`ring.tcl`, `loop.tcl`), their helpers (`lib/`), block development benches (`dev/`) |
| `dev/` | the behavioural development loop (not a sign-off bench) |
| `model/` | the loop design and, to come, the phase-domain model (NumPy, SciPy) |
| `scripts/` | netlisting, corner headers, argument checks, plots |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | the project's tests (`tests/run.tcl`), `tests/cases/` inputs the project writes |
| `docs/` | conventions, blocks and ports, failure notes |

See `docs/conventions.md` for how a block is drawn, netlisted and simulated.
