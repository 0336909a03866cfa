# The jitter estimate

The specification's row jitter is the integrated rms jitter from 100 kHz to 100 MHz at
4.00390625 GHz (channel 16+1/64), typical corner. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an **estimate**: simulated sensitivities (the
ring's impulse sensitivity from charge kicks in one transient) and device noise (.noise at bias
points) combined by equations. The jitter of a noiseless transient is never used as random jitter.
The model bench (benches/model.tcl) runs the same measurements at tt and integrates them through the
model's own loop transfers; the figures below come from the stand-alone run through a first-order
loop and are not the model bench's.

The row's figure, from the model bench: `signoff sim signoff/deltatile.toml model --corner tt
--out build/w-noise2/model_tt`, started 2026-12-19 08:21 UTC at commit c3ebc09 (the tree then
also held uncommitted edits of the ring bench's files and signoff/deltatile.toml; model/noise.py
of db56b1b was in the tree when its model step ran), on the ring with its devices drawn as parallel
instances: **jitter_ps = 3.4507** at tt (estimate, the model's transfers on schematic
measurements), against the specification's 5 ps (and the stretch row's 4 ps). Its shares: bias
1.83, ring 1.77, reset delay 1.59, filter 1.20, ring replica 1.15, up source 0.25, units 0.20,
quantization 0.18, reference 0.05, retimer 0.03, reference buffer 0.03 ps. The noise
measurements took 303.9 s of the bench's 754.5 s of one core (778 s wall). Its run of 06:28 UTC,
before the ring was resized, printed 3.28 ps. Run at tt only, as the row asks; not at ss or ff.

## How

| Source | Measured by (benches/model/noise.tcl) | Turned into a spectrum by (model/noise.py) |
|---|---|---|
| ring | `noise::isf`: 36 kicks of 1 fC into osc in one transient of the ring with its real loads (outbuf into 25 fF, divider at ratio 16, retimer, vctrl through lpf), 1/200 of a period largest step; `noise::stage_devices`: every instance of the stage that drives osc, as the netlist draws it (a device drawn as parallel instances is that many noise sources, each with its own current), at 36 bias points of the unkicked cycle, its own .noise and the transfer of its current into osc | Hajimiri's model: white noise through the ISF's rms, each instance's flicker through its own effective ISF mean (an instance's flicker keeps its sign through the cycle; instances are uncorrelated, so parallel instances add in power), three equal stages; reported by parallel set (instances on the same nodes with the same model and length) |
| ring replica | `noise::replica`: .noise of vbp from vco_bias, vctrl held | vbp's gain from the ISF and each bias point's conductance to vbp |
| filter | `noise::filter`: .noise of vctrl from lpf, cp fed through 1 Gohm | the measured ring gain, Kv / f |
| pump units, up source | `noise::pump`: .noise of the sixteen dac_unit and the up_src at their on-state, gates held | current noise times conduction time over the pump's gain (16 Iu); white part over the window, low-frequency part held through it |
| reset delay | the same deck: pfd's Nd5 (with its switch Nd6) charging its node at vdd/2; its charging time and the up pulse from one pfddac transient | the same formula through the width of the up pulse |
| bias | `noise::pump`: one .noise of the move of the lock point that the bias cell's noise makes through all three currents (units, up source, reset delay) | taken as it is (s^2/Hz) |
| reference buffer, retimer | `noise::edges`: each switching node at mid-transition, its noise and current, and its 20-80 % time from a transient with loads | edge jitter once a reference period; the retimer weighted for the share of units that each of phi0 and phi1 times |
| divider | the same, mmd_negff's output stage | none: the retimer samples div on the VCO's edge; 0.12 ps rms an edge against a margin of more than 56 ps |
| reference | not measured: a stated profile, -155 dBc/Hz floor and -135 dBc/Hz at 10 kHz falling as 1/f (a crystal-class 250 MHz source, an assumption) | |
| quantization | none: the split's first-order error-feedback modulator (Low Phase Noise, High Bandwidth Frequency Synthesis Techniques, 4.2.1), step Tv/16 | first-order shaped uniform error |

Checks inside the run (run1 below): the ring's gain computed from the ISF and the stage's
conductance to vctrl (and through the replica to vbp) is 8.11 GHz/V against 7.97 GHz/V from the
ring runs (run4: 7.94 against 8.02); the white phase noise of the stage summed instance by
instance equals the lumped stage's (-87.7 dBc/Hz at 1 MHz free-running, three stages). The edge
fits leave 12.5 fs rms, the divider's load pattern on osc, against delays of up to 1.7 ps a kick.
Linearity of the kicks, measured on the ring before its devices were split (run4's): the same
transient with kicks of 0.5 fC (build/w-noise/isf_half, 06:41 UTC, 143 s of one core) gave an ISF
rms 2 % higher, the ring's share 1.34 ps against 1.33 ps and the same total, 3.08 ps; not rerun
on the split ring.

## The stand-alone run

run1: `tclsh benches/model/noise_run.tcl build/w-noise2/run1/header.sp
build/w-noise2/run1/netlist.sp build/w-noise2/run1` (header from `scripts/header.tcl tt`, netlist
the leaf cells of the tree, vco_stage with its devices as parallel instances), 2026-12-19
08:21 UTC, commit c3ebc09 (227.5 s of one core, 250 s wall); then `python3 model/noise.py
build/w-noise2/run1/noise_measured.json --out build/w-noise2/run1` at commit db56b1b, first-order
loop H = 1/(1 + jf/5 MHz). `make noise` runs the same. Band 4 (band search from mid-window),
icode 6 (rtl/icode_table.svh), vctrl 0.40068 V, ring 4.00499 GHz, Kv 7.97 GHz/V; the pump at
Iu 3.468 uA, the up source 55.22 uA, Tup 511.2 ps. Source: schematic netlists (transistors) for
every measured quantity, the model's equations for the spectra. Estimate.

The column run4 is the same estimate on the ring before its devices were drawn as parallel
instances (2026-12-19 06:30 UTC, commit b890a1f, icode 5 from the table of then).

| Source | rms jitter, ps (estimate), run1 | run4 |
|---|---|---|
| bias (the up pulse's width follows the bias reference) | 1.84 | 1.87 |
| reset delay (its own starving device) | 1.67 | 1.67 |
| ring (stage devices, 24 instances in 6 parallel sets) | 1.35 | 1.33 |
| ring replica (vbp) | 0.91 | 0.84 |
| filter (R1, R2) | 0.90 | 0.64 |
| quantization of the split | 0.44 | 0.44 |
| up source | 0.26 | 0.28 |
| units | 0.21 | 0.23 |
| reference (stated profile) | 0.05 | 0.05 |
| retimer | 0.03 | 0.03 |
| reference buffer | 0.03 | 0.03 |
| **total** | **3.15** | **3.08** |

The ring's flicker at 1 MHz by parallel set (run1, free-running, dBc/Hz): N5 -97.2, N3 -98.5,
N6 -102.4, N4 -103.6, N2 -119.5, N1 -119.4: the floors and the control devices, the inverter's
devices far under them.

![Phase noise by source at 4.00390625 GHz, tt, estimate](plots/phase_noise_tt.png)

The plot: `python3 scripts/plot_noise.py build/w-noise2/run1/noise_by_source.csv
docs/plots/phase_noise_tt.png --title ...`, from run1's table.

The quantization row takes the split's error as uniform (a busy residue). At this channel the
residue repeats every 64 reference periods and its error is a set of lines: noise.split_error and
noise.sequence_jitter put them at 0.51 ps through the same loop, against the 0.44 ps of the table.

Not counted: the band bank's switches (in series with their capacitors), the PFD's own gates
(flops, the dn0 and dn1 drivers: of the order of the retimer's share), supply noise, mismatch; the
three stages are taken as equal (osc carries the loads); the stage's noise is taken at DC bias
points (quasi-static).

## What the reset delay would buy

Measured on run4 (before the ring's devices were split, icode 5), not rerun on run1 (icode 6):
the two runs' reset delay and bias shares differ by 0.03 ps or less (the table above).
The up pulse's width dominates: its starving device's own noise (about 1 uA into 1.1 fF) and the
bias reference's noise, which the width follows (Tup = C V / Id, Id mirrored from vbd) while the
pump's currents, which follow it too, cancel between up and down. Measured at tt with variants of
the cells in a copy of the netlist (noise::pump on the variant; the ring's measurements are those of
run4, which no variant touches), not committed:

| Variant | Tup tt / ss / ff (ps) | reset delay | bias | total (ps) |
|---|---|---|---|---|
| as built | 511.2 / 524.4 / 448.3 | 1.67 | 1.87 | 3.08 |
| 4 x the delay's charge: Nd5 8 fins, Nd6 and Nd9 4, Cd 4.75 fF; the bb replica alike (Ne5 8, Ne6 and Ne9 4, Ce 5.15 fF) | 511.4 / 531.1 / 437.2 | 0.83 | 1.85 | 2.71 |
| vbd decoupled by 1 pF (bias C3, now 50 fF) | 511.2 at tt (DC unchanged) | 1.67 | 0.92 | 2.62 |
| both | 511.4 at tt | 0.83 | 0.91 | 2.18 |
| Nd5's gate at vss (not from vbd), Cd 23.5 fF | 510 / 964 / 265 | 0.23 | 0.54 | 1.89 |

The last is refused: at ff its up pulse (265 ps) is shorter than the slowest VCO period (333 ps).
Not measured for the variants: the bb decision point, the loop, the bias cell's start-up with 1 pF
on vbd.
