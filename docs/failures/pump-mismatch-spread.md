# The pump's currents spread by 22 to 75 % under the specification's mismatch

**What broke.** The model bench's unit spread (30 fixed seeds, every transistor instance of the
bias, the sixteen units and the up source with its own delvtrand of 15 mV sigma, runs of
2026-12-19 at tt, ss and ff) measured, at one sigma: a unit's current against its seed's sixteen
27.8 % (tt), 22.4 % (ss), 33.9 % (ff); the up source against sixteen units 60.7 %, 46.6 %, 75.4 %;
the seeds' mean unit current (the bias) 59.0 %, 48.2 %, 69.1 %. The run of 11:32 UTC at tt on
commit faf3931 (icode 6) gave 26.4 %, 59.0 % and 58.6 %.

**Cause.** Every current of the pump is set by a single instance in or near weak inversion: the
unit's 2-fin source, the up source's 250 fins, the bias's diodes N17 and N19 and its mirror N18,
and the beta multiplier's pair N1/N2 with only 68 mV across R1 (70 mV with R1 at 145 kohm). Fins do not average an
instance's offset; in weak inversion 15 mV moves a current by 40 % or more.

**What it does.** The up source's spread moves the lock point L0 = (Iup Tup + qfix) / (16 Iu) by
(ratio - 1) Tup, while bb's decision point (a replica of the up pulse in time) stays: the
DAC-gain trim then sees its decision point move out of the range it works in. The bias's spread
moves the loop's bandwidth from die to die. The units' spread reaches the fractional spur through
the DAC and through the trim's counts (see the model study below).

## A resizing tried, not yet in the cells

The cells of the runs above are those up to f723b99; the cells now are the second resizing (last section). A resizing was drawn and measured (on a
development branch that did not land in this repository; its sizes are listed here so that it can
be drawn again) and is not taken yet, for the reasons under Status. Resistors where the headroom allows (no transistor), instances where an offset must be averaged:

- dac_unit: R1 = 12 kohm x rfac from N1's source to vss. The bias's diode N17 as two 1-fin
  instances over the same 12 kohm (R17), and N18 (the copy of Iu into the up side) likewise (R18).
- up_src: the 250-fin source as four instances (63, 63, 62, 62 fins) over one 750 ohm x rfac
  from vdd; the bias's pmos diode N19 as four 4-fin instances over 12 kohm x rfac (R19 = 16 x
  750 ohm, the up source's ratio).
- bias, beta multiplier: N2 as two instances of 32 fins (ratio 64, was 8), R1 258 kohm x rfac
  (was 140 kohm): 122 mV across R1 at tt where it was 68 mV; N1 stays one 1-fin instance;
  the start-up's N6 at 4 fins (was 2).

It adds to the loop deck 9 transistors (up_src 3, bias 6: N2_2, N17_2, N18_2, N19_2 to N19_4;
527 to 536) and 20 resistors (16 in the units, R17, R18, R19 and the up source's).

## Attempts (each with the figures it gave)

Development runs of 2026-12-19, 11:38 to 12:05 UTC, by a scratch script that runs the pump window
(benches/lib/pump_window.tcl, icode 7) and mismatch::run (benches/model/mismatch.tcl) exactly as
the model bench does, on the cells of the working tree then (30 seeds 1 to 30, 15 mV, icode 6, cp
at mid-window), schematic. One sigma: units / up over sixteen units / the seeds' mean unit
current; window vc_lo to vc_hi.

| Cells | tt | ss | ff |
|---|---|---|---|
| as before (faf3931) | 26.4 / 59.0 / 58.6 %; 0.161 to 0.591 V | 19.7 / 42.7 / 43.3 %; 0.185 to 0.525 V | (33.9 / 75.4 / 69.1 % in the run of 07:10 UTC, icode 5) |
| 1: 12 kohm and 750 ohm; up 4 instances; N19 4; N17, N18 2; N1 as 2 x 1 fin and N2 4 x 16 (ratio 32), R1 233 kohm | 14.1 / 19.7 / 34.2 %; 0.154 to 0.589 V | 11.3 / 16.0 / 24.7 %; 0.187 to 0.519 V | mismatch deck stopped: 'Timestep too small' at node xb6.st |
| 2: N1 one instance (ratio 64), R1 280 kohm | | | 17.2 / 22.8 / 49.4 %; 0.129 to 0.648 V; st at 0.19 V |
| 3: 24 kohm and 1.5 kohm | | 8.1 / 10.5 / 17.5 %; 0.211 to 0.493 V | 'Timestep too small' at node xb9.st |
| 4: N6 4 fins, R1 255 kohm | 10.3 / 14.1 / 28.1 %; 0.179 to 0.561 V | | 12.8 / 17.3 / 39.2 %; 0.146 to 0.626 V |
| 5: N2 as 2 x 32 fins (2 transistors fewer) | 12.0 / 16.6 / 28.7 % | 9.0 / 11.9 / 15.8 %; 0.215 to 0.490 V | 14.9 / 21.3 / 40.6 % |
| 6: 12 kohm and 750 ohm again, R1 250 kohm | 16.0 / 22.8 / 37.7 %; 0.159 to 0.585 V | 11.8 / 16.3 / 23.0 %; 0.198 to 0.511 V | |

Why not the stronger ones:

- 1 and 3 at ff: the start-up inverter (N5, N6) sensed vn at its threshold. With N1 as two
  instances vn fell by 25 mV and st sat at 0.48 V at ff (0.088 V before); the seeds' transients
  stopped on it. Fixed by N1 as one instance and N6 of 4 fins: st at 12, 10 and 21 mV (tt, ss,
  ff), every seed's deck ran.
- 3 to 5 (24 kohm): the model bench at ss (run of 12:01 UTC on the development branch, which did not
  land on main; stopped after the codes) read the icode law bent from code 6: 3.461, 3.681, 3.800 uA
  at codes 6, 7, 8 against 3.820, 4.328, 4.828 uA before. vbn rises by the drop across R17, and the
  icode switches (nmos, gate at vdd, passing vbn) and the pmos branches lose their headroom at
  0.665 V. The same with the icode switches four times as wide: 3.561, 3.958, 4.286 uA. bw_low
  (3.15 MHz at ss, limit 3.0) has not that much to give. At 12 kohm: 3.736, 4.196, 4.615 uA (2 to
  4 % low at codes 6 to 8; the table's codes at ss run 4 to 6).
- Left as single instances: the beta multiplier's pmos mirror N3/N4 and the icode branches (N4
  onto N8 to N12), which set the mean current with N1/N2. Degenerating them would move vbd,
  which the pfd's reset delay and bb's replica mirror; not done, and not measured apart.

## The model study (item 1)

model/pll.py and figures.py as they are (the trim of rtl/dac_trim.sv through model/dac_trim.py,
the dynamic matching of rtl/dyn_match.sv), channel 16+1/64, scripts under build/ (not
committed), on the parameters of model bench runs named below.

**Before the charge deck settled** (parameters of the run of 11:32 UTC, tt, faf3931): with equal
units at the exact gain (1 / dac_gain) the spur was -32.3 dBc already, and a units' spread of 5,
10, 15 or 28 % (30 seeds drawn from a normal law) moved it by under 0.05 dB with dynamic matching
(thermometer: -27.6 to -19.0 dBc). The floor was the DAC's bend (-0.252 Iu Tv at k = 8): without
it -60.0 dBc; at half of it -38.3 dBc. So the units' spread did not set the -32.2 dBc at the exact
gain. That bend was the charge deck's own start-up drift (docs/failures/model-charge-settling.md).

**With the charge deck settled** (run of 12:19 UTC, ss, on the development branch, which did not
land on main, R1 250 kohm; bend -0.021 Iu Tv, DAC gain 1.041, decision point 28 ps after L0):

- At the exact gain: -51.9 dBc with equal units, -50.9 dBc at the worst of 30 seeds of 10 %.
- With the trim, equal units: -40.95 dBc (word 0.9688 against 0.9604 exact).
- With the trim and a units' spread of 2 % (30 drawn seeds): worst -29.5 dBc, 10 of 30 seeds
  above -35 dBc; with the run's own 30 measured seeds (14.3 %): worst -29.54 dBc, median -38.83,
  3 of 30 above -35. The trim's words fell from -1.0 to +3.3 % of exact in both.
- So no units' spread gives -35 dBc with margin at the worst of 30 seeds: even 2 % leaves the
  trim's result scattered by a few per cent. The trim's convergence, not the units, sets the row.
- The trim against bb's decision point (equal units): -10 and 0 ps after L0 dp_fail (-27.6 dBc);
  10 ps -31.3; 20 ps -42.5; 28 ps -40.95; 40 ps -40.6; 60 ps -38.8; 80 ps -26.4; 100 ps -42.5;
  125 ps -28.0; 150 ps -26.4; 200 ps -29.5 dBc.
- The up source: each seed's ratio moving L0 by (ratio - nominal) Tup and bb's offset the other
  way, with its own units: the baseline's seeds (59 %) worst -13.1 dBc, dp_fail in 17 of 30,
  median -31.5; the new cells' ss seeds (20 %) worst -27.5 dBc, dp_fail in 11 of 30, median
  -30.0. The row's figure takes the units only (the specification: unit-element currents). For
  the lock point to stay within the 20 to 60 ps where the trim works, the ratio would need about
  2 % one sigma (10 ps): beyond what instances and degeneration reach here. bb's decision point
  would have to follow the lock point, or the trim be insensitive to where it lies.

**The dynamic matching's own tones.** At 16+1/64 the residue's pattern repeats every 64 cycles
and its q sum over them is 504 (8 mod 16), so with a gain word of exactly 1 the rotation repeats
every 128 cycles: lines at fref / 128 and its multiples, 3.906 MHz among them. In the model with
no bend, a DAC gain of 1 and the word 1, the worst over 30 seeds was -58.4, -56.2, -54.4 and
-50.9 dBc at 5, 10, 15 and 28 % (thermometer -36.1 to -21.8 dBc). With the trimmed words (0.95 to
0.99) the rotation does not repeat within 2048 cycles. The rotation's lines are 15 dB or more
below the limit.

## Figures of the tried pump

Runs of `signoff sim signoff/deltatile.toml model --corner C` on 2026-12-19 (model fitted to the
schematic's blocks in the same run; the spreads are the schematic's under 30 seeds): tt 12:41 UTC,
ss 12:51 UTC and ff 13:06 UTC, each on a commit of the development branch, which did not land on
main (its figures stand as those development runs', not as the design's). Their netlists are those
of the branch's last commit (later commits changed comments, the codes deck's and the noise decks'
starting points and the lock probe, none of these figures).

| | tt | ss | ff |
|---|---|---|---|
| window vc_lo to vc_hi (icode 7) | 0.157 to 0.587 V | 0.196 to 0.513 V | 0.132 to 0.646 V |
| up over sixteen units, nominal | -0.42 % | +0.25 % | -0.46 % |
| units, one sigma (icode) | 16.3 % (6) | 14.6 % (4) | 18.8 % (7) |
| up over sixteen units, one sigma | 23.2 % | 20.4 % | 27.2 % |
| the seeds' mean unit current, one sigma | 38.7 % | 32.6 % | 46.9 % |
| DAC gain; bend at k = 8 (Iu Tv) | 1.026; -0.017 | 1.044; -0.021 | 1.044; +0.005 |
| lock point at k = 0; bb decides between | 550.4 ps; 600 and 640 ps | 567.5 ps; 600 and 640 ps | 502.3 ps; 520 and 560 ps |
| frac_spur (dynamic matching, trimmed, worst of 30) | -25.98 dBc (seed 11, word 1.0293) | -29.60 dBc (seed 18, word 0.9902) | -32.15 dBc (seed 10, word 0.9258) |
| the same, thermometer | -20.64 dBc | -18.92 dBc | -21.74 dBc |
| the same at the exact gain, no trim | -55.00 dBc | -52.56 dBc | -59.36 dBc |
| bw_min_mhz / bw_max_mhz | 4.039 / 7.771 | 3.145 / 7.698 | 3.961 / 6.753 |
| peaking_db | 0.491 | 0.455 | 0.681 |
| jitter_ps | none printed (see below) | (tt only) | (tt only) |

Before the change (CI1, commit 9facea8): frac_spur -30.9 (tt), -27.3 (ss), -32.8 dBc (ff); bw 3.15
to 7.79 MHz; peaking 0.71 dB; jitter 3.45 ps. jitter at tt: the run of 12:41 UTC printed none (its
bias noise deck stopped on a singular matrix, docs/failures/noise-op-thermal-node.md, fixed after
it; the rerun at 13:16 UTC on the development branch stopped earlier, in the codes deck,
docs/failures/model-codes-singular.md); the run of 12:24 UTC on the development branch (the same
cells with R1 at 250 kohm) gave 3.2045 ps. The spur at tt is worse than at ss because bb's decision
point, read in the sweep's 40 ps steps, lies 70 ps after L0 at tt (45 ps with R1 at 250 kohm, where
the same run gave -29.80 dBc): the trim's words land 4.4 to 5.6 % above exact on every seed there
(the decision point sweep above: 60 ps -38.8, 80 ps -26.4 dBc).


The ring rows with the moved window (`signoff sim signoff/deltatile.toml ring`, schematic):
at ss, 125 C (13:00 UTC, on the development branch) range_high 7.499 GHz (7.574 before),
band_overlap 38.25 % (41.18); at ff, -40 C (13:24 UTC, on the development branch) range_low
2.483 GHz (2.485), window 0.132 to 0.646 V, band_overlap 69.44 % (69.31). The other
corner-temperature points were not run.

**Status.** pump_matching: not fixed in the cells. The tried resizing takes the spreads to 0.36
to 0.68 of what they are (still 15 to 47 % one sigma) for 9 transistors and 20 resistors. It is not
in the cells yet: with its degenerated bias the model bench's codes deck (an operating point a
code) stopped at tt on a singular matrix, which a nodeset did not cure at every corner; its settled
lock probe moved the loop's first phase error under 50 ps at tt with the reference placed as it
is; and the logic bench's decision-point cases take the cells' present bb offset. The cells' own
figures with the charge deck settled and R1 at 145 kohm (model bench runs of 13:42 UTC, commit
414aec2): units 26.7, 22.6, 30.7 %; up against sixteen units 59.3, 47.0, 70.3 %; the seeds' mean
unit current 59.3, 48.7, 67.4 % (tt, ss, ff). The fractional spur's attempts are in
docs/failures/model-frac-spur.md: under dynamic matching the units' spread does not set it.

## Second resizing: instances, degeneration, steered branches, a released start-up (in the cells)

Development runs of 2026-12-21, 04:43 to 05:50 UTC, by benches/dev/pump_match.tcl (`tclsh
benches/dev/pump_match.tcl CORNER DIR`, with `-offset 'N1_0 N1_1 N1_2 N1_3' -startup 'N5 N6 N21 N7'
-ref N4_0` for the new bias): the pump window (benches/lib/pump_window.tcl, icode 7), the codes
deck (benches/model/charge.tcl pump_codes), mismatch::run (30 seeds, 15 mV, cp at mid-window) at
icode 3, the table's (tt 5, ss 4, ff 5) and 7, the same deck at every icode for each seed's law,
vbd into a 1-fin and a 2-fin pmos_lvt, and the bias alone with +-45 mV on N1 from a supply ramp.
The netlist is the library's cells in one file, as signoff passes it; schematic with wire load.
The driver reproduced the spreads above on the cells of f723b99 (tt 28.1 / 61.0 / 59.4 % at icode 5;
ss 22.7 / 47.0 / 48.7 % at 4; ff 30.7 / 70.3 / 67.4 % at 7).

**Seen.** Besides the spreads: the icode law fell at the carries on a die (the per-seed law of the
old cells, tt and ss by one operating-point deck of the thirty seeds, ff by the mismatch deck at every icode: least step -2.71 LSB at tt, -1.61 at ss, -3.94 at ff; 34, 18 and 46 of 450 steps falling,
the least at the 7 to 8 carry); the start-up stayed on under an offset (at +45 mV on N1, tt: st 0.46 V, N7
injecting 197 nA against 540 nA of reference; N5/N6 drawing 1.1 to 1.7 uA on every die).

**Cause.** Single instances near weak inversion (above); the icode branches as single instances
of 1, 2, 4 and 8 fins (one offset each, 30 % of their current); the start-up's inverter sensing vn
at its own threshold.

**Fix (the cells now).** dac_unit: four 1-fin instances over 20 kohm x rfac. up_src: sixteen
16-fin instances over 1.625 kohm x rfac. bias: the beta multiplier's four groups as four
instances each of the old sizes (R1 36.25 kohm x rfac: the same current an instance, vbd
unchanged); N17 the unit's source; N18 four units' sources, N19 four of the up source's
instances; the icode branches as 1, 1, 2, 4, 8 instances of one 1-fin pmos over 200 kohm x rfac
from their own degenerated diode (vbq), steered at their drains into vbn or to vss by pmos
switches (no switch in a gate or bias line); the start-up's N5 a copy of the reference current
that charges a 20 fF node, an inverter, and N7 off once the reference runs. Devices: bias 20 to
86, dac_unit 6 to 9 (96 to 144 for sixteen), up_src 2 to 17; the pump 118 to 247 transistors
(the loop deck 428 to about 557), and 26 resistors (16 in the units, 1 in up_src, 9 in the bias).

**Measured.** One sigma: units / up over sixteen units / the seeds' mean unit current, at icode
3, the table's, 7.

| | tt | ss | ff |
|---|---|---|---|
| units | 9.8 / 7.7 / 6.3 % | 7.2 / 6.3 / 4.6 % | 12.9 / 10.3 / 8.5 % |
| up over sixteen units | 8.9 / 7.0 / 6.0 % | 6.2 / 5.5 / 4.2 % | 12.2 / 9.9 / 8.3 % |
| the seeds' mean unit current | 40.7 / 38.5 / 35.9 % | 25.4 / 24.2 / 19.1 % | 54.8 / 52.5 / 49.9 % |
| least step of the law over 30 seeds (LSB) | -0.54 (3 steps fall, 7 to 8) | +0.09 (seed 8, 7 to 8) | -1.41 (6 steps fall; -3.94 before) |
| window vc_lo to vc_hi, icode 7 | 0.149 to 0.554 V (0.159 to 0.591) | 0.189 to 0.471 V (0.183 to 0.526) | 0.122 to 0.620 V (0.149 to 0.643) |
| Iu nominal against before | +0.4 to +0.8 %, -0.9 % at 15 | -0.7 to -2.5 % to icode 7, -3.7 % at 8, -17 % at 15 | +1.1 to +1.8 % |
| up over sixteen units nominal, icode 7 | 0.998 (1.004) | 0.996 (1.024: 2.7 % below) | 1.000 (0.999) |
| start-up at +-45 mV (st; N7; the inverter's leakage) | st 0, N7 < 2 pA, 0.18 nA | st 0, N7 10 pA, 6.2 nA | st 0, N7 2 pA, 4 pA |

**Status.** pump_matching: improved, not closed. Met: a unit at most 10 % at the table's icode at
tt and ss (ff 10.3 %, and 12.9 % at icode 3); the start-up released with no standing current or injection at +-45 mV;
vbd's currents unchanged; the window's low end lower, its top 23 to 55 mV lower; nominal
currents within 2 % at tt and ff. Not met: the up source against sixteen units (4.2 to 12.2 %, 5 %
aimed at: N18 and N19 four instances each); its nominal ratio at ss (2.7 % below before); the reference (19 to 55 %); the law at tt and ff (3 and 6 of 450
steps fall, at the 7 to 8 carry: the branch instances at about 94 mV of degeneration still spread
by some 15 %); the nominal law at ss above icode 7 (vbn, the drop across N17's resistor, and the
branches' 127 mV leave too little Vsd at 0.665 V: -3.7 % at 8, -17 % at 15).

**The codes deck at ff.** With these cells the codes deck's first method (source stepping with
the die deck's options, gminsteps=0 noopiter) fails at ff at every code ('source stepping
failed', then 'Transient op failed, timestep too small', node xbias.vn): 666 s of processor time
before the second method (ngspice's own sequence) solves all sixteen in 5.8 s. tt and ss solve by
the first method. The bias alone at ff: source stepping fails with the beta multiplier as four
instances a group (on the old lower half it passes once N7 is 4 fins), with the new branches and their switches (pmos source switches or drain
steering alike), with the old start-up as well as the new one, and with an ideal start current;
the old cells pass. It passes when every inner node of the bias has 1 Gohm to vss (not with 100
Mohm): a conditioning of nearly floating nodes at -40 C, not a missing solution (the plain
operating point finds the same state). Not fixed: the model bench at ff would spend about 11
minutes more in its codes deck, and the die deck's source stepping (die::op_options) is to be
checked at ff with these cells.

**Since** (the whole runs W9 and W11, 2026-12-21): the codes deck now tries gmin stepping
without the first Newton step first (benches/model/charge.tcl pump_codes), which solved every
code at every corner (W9: 5.4 s at tt, 2.2 s at ss, 6.0 s at ff, against 674 s at ff by the
earlier order). A bias-and-pump deck at ff with 1 Gohm on every inner node of the bias still
failed source stepping (a scratch deck, 06:05 UTC), so the conditioning is not the bias's alone;
not followed further. The die deck at ff keeps source stepping first and falls to gmin stepping
per die (W9: every measured die found its point). The model bench's figures in W11 are the
development driver's at the table's icode (one unit 7.72, 6.27 and 8.46 %, the up source 7.01,
5.45 and 8.34 %, the bias's mean 38.5, 24.2 and 49.9 %, tt, ss, ff; ff's table icode is 7 in the
model bench, 5 in the driver's). The loop bench ran 2902 to 3331 s of wall time a corner in W9
(1951 to 2244 s in W8), the step bench 2687 to 3042 s.

## The icode law as a thermometer (in the cells)

**Symptom.** With the second resizing the icode law still fell on some dies at the 7 to 8 carry:
least step over the 30 seeds -0.54 LSB at tt (3 of 450 steps falling), +0.09 at ss, -1.41 at ff
(6 falling) (the development driver's runs of 2026-12-21 05:27 to 05:49 UTC, above).

**Cause.** A binary code switches groups of 1, 2, 4 and 8 branch instances. At the carry from 7
to 8, eight instances come in as seven go out, so the step is the difference of fifteen
independent offsets: about sqrt(15) times one branch's spread, some 0.6 LSB at one sigma at tt.
Degeneration narrows it but cannot keep its sign on every die.

**Fix.** Sixteen single branches, steered as a thermometer by a tree of 52 pmos pass switches that
folds the four bits from the top (the bias cell's comment; tests/test_bias_tree.py follows every
branch's path at every code): each step of icode adds one branch and takes none away. It takes
44 transistors more than the binary switches (the bias 98 to 142, the pump 259 to 303). A decoder
of fifteen logic lines would take some 70 more than the tree; it was not taken for its cost in
the loop's transient (the tt loop deck of the whole run W17 with 112 idle transistors added:
90.9 s of processor time for its first 20 ns against 71.6 s; development run, 2026-12-22 05:37
UTC, schematic).

**Runs.** benches/dev/pump_match.tcl CORNER DIR -parts 'window mm law' (ss with 'codes' too) on
the cells with the tree, 2026-12-22 05:36 to 06:14 UTC, schematic: least step +0.329 LSB at tt,
+0.301 at ss, +0.342 at ff, none of 450 steps falling, each least at seed 29 from icode 14 to
15. The nominal law (codes deck) within 0.4 % of the binary cells' at every code at ss (6.413
against 6.436 uA at icode 15) and within 0.1 % at tt (3.802 against 3.805 uA at icode 7). The
model bench (`signoff sim signoff/deltatile.toml model --corner C`, 2026-12-22 05:35 to 06:09
UTC, the main checkout with the tree, schematic), one sigma at the charge deck's icode: units
8.5 / 6.9 / 9.4 %, the up source against sixteen units 5.5 / 4.5 / 5.9 %, the seeds' mean unit
current 37.7 / 23.7 / 48.9 % at tt / ss / ff (icodes 5, 4, 7; W16: 7.7 / 6.2 / 8.7, 6.7 / 5.2 /
8.2, 38.2 / 24.1 / 49.6 %). The units and the up source are drawn as before: what moved is the
draws' (the 44 added transistors move every later draw), and an estimate of one sigma from 30
seeds has a standard error of about 13 % of itself. frac_spur -55.42 / -48.08 / -45.49 dBc,
jitter_ps 2.61 at tt, the bandwidth rows 4.43 to 7.12 MHz at tt, 4.23 to 7.85 at ss, 4.31 to
6.00 at ff.

**The up source at 5 %: attempts.** 1, the first resizing (above: 16.0 to 27.2 %, not taken);
2, the second resizing with N18 and N19 four instances each (7.0 / 5.5 / 8.3 % at the table's
icode); 3, N19 as sixteen instances (6.73 / 5.24 / 8.16 % in W14 and W16; 5.5 / 4.5 / 5.9 %
with the tree's draws). What is left is shared about evenly by N18, N19 and the up source's
sixteen instances; halving it takes four times the instances of each (about 96 transistors more,
some a fifth more of the loop's transient by the test above), or cells drawn with m = N for the
instances that no mismatch deck tells apart. Not met at tt and ff; it stands in pending with
these figures.
