# How deltatile works

This document describes the design of deltatile block by block: the loop on transistors and how
its bench starts it, the pump currents, the filter and the reference spur, the fractional ripple,
the fast-lock mode, the phase-domain model, the noise estimate, the logic and its DAC-gain trim,
the logic's layout and constraints, the pump's matching and the design's response to a doubled
wire load. Figures keep the run that made them; the runs themselves (their commits, dates and
costs) are described in [the record of runs](runs.md), and the figures that stand for each row of
the specification are the results table of the [front page](../README.md#results).

Paths in the text (benches/, rtl/, model/, spice/, docs/failures/ and so on) are from the
project's root.

## Contents

- [The loop on transistors](#the-loop-on-transistors): the loop bench, the per-band pump currents,
  the reference spur's margin, the fractional ripple,
  [the pfd's blanking and its flops' hold](#the-pfds-blanking-and-its-flops-hold), fast lock
- [The model](#the-model): the phase-domain model and its bench, frac_spur and the die table
- [Noise](#noise): the jitter estimate
- [The logic](#the-logic): deltatile_ctrl, its crossings, [the DAC-gain trim](#the-dac-gain-trim),
  [the logic's layout](#the-logics-layout) and [its constraints](#the-logics-constraints)
- [Matching](#matching): the ring, the buffer and the pump under the specification's mismatch
- [Wire-load sensitivity](#wire-load-sensitivity): what moves when every local net's load doubles

## The loop on transistors

### The loop bench

The loop bench (benches/loop.tcl above benches/lib/loopdeck.tcl) builds the whole loop deck from
the corner's header and the leaf cells: all seven blocks as transistors (spice/deltatile_core.sp),
the reference as a 250 MHz source with 20 ps edges behind 200 ohm, and the whole `deltatile_ctrl`
co-simulated from rtl/ in d_cosim (rtl/ctrl_cosim.sv), its band-override register preset to the
band that the bench's own band search picked, every output (ratio, k, band, icode, hold, fast)
reaching the core through a drvi inverter, bb from the core into the logic. Before the run it
measures, at its own corner: the pump's control window, the band and control voltage for the
channel (ring decks with the real loads), the bias operating point, and the lock point (a short run
of the deck with the pump held, whose comparisons' charge gives the offset where it is zero, and the
step per unit of k). The deck starts as a running circuit does: the ring at a full-swing phase, the
retimer's and the PFD's flops cleared, the divider's ratio gates closed on the bits of N
(loopdeck::mmd_ic: from 0 V its last cell took the ratio before the logic's drivers had turned, and
the first cycle came out 16 VCO periods at channel 24, docs/failures/power-preset-channel24.md),
and the filter as it stands in lock: C1's node at the lock's control voltage, cp and vctrl at it
plus the comparisons' mean dip (docs/failures/loop-filter-start-c1.md). The reference then comes 43
ps late against the probe's lock point at every comparison until the loop acts; the bench prints
the first phase error against the window's own mean (`phase0_ps`, at least 50 ps at every corner,
or no `lock_ppm` is printed) and against the probe's point (`phase0_lock_ps`). The run lasts 160
settling periods and the 64-period window (903 ns, 822 devices): with C1 at 300 pF the deck's own
start leaves a tail along the filter's 300 ns zero (432 ns at ss) that 40 periods left at 41 to 46
ppm at tt and ss, 160 at 5.6 and 12.6 (benches/loop.tcl gives the runs). Where the time goes
(benches/dev/loop_profile.tcl, docs/failures/loop-run-cost.md): no block forces smaller steps; the
cost is the largest step (a fiftieth of the VCO period) times about 3.5 Newton iterations a point
times the transistors, so the run's length is its cost (160 settling periods cost some twice the 40
that C1 at 800 pF allowed). At ff the transient used to stop on 'Timestep too small': the
Newton iterate went to NaN as the bb replica's NAND output fell within one largest step, and 0.1 fF
on that node removed it (docs/failures/loop-ff-timestep-en.md).

### The per-band pump currents

The per-band pump currents (rtl/icode_table.svh, the one table that the logic's reset values, the
model and the benches read) are 5 5 5 5 5 5 5 4 for bands 0 to 7, chosen by its generator
(model/icode_table.py) from the model's parameters at the fifteen points of the operating range:
the three corners' own points (model/params_*.json) and the ten other crossings of 0.665 and
0.735 V with -40 and 125 C (model/params_range/, the model bench at each crossing). Each band's
code keeps the model's bandwidth nearest 5 MHz over the channels that pick it at every point; in
W30, the results table's run, 3.716 to 6.651 MHz at the corners' own points and 3.444 to 6.614
MHz at the twelve crossings, peaking at most 1.55 dB (the project's rows bw_low_range,
bw_high_range and peaking_range), with the filter's C1 at 300 pF and R1 1 kohm: C1 as small as
those rows let it be with no code under 5, so that the fast-lock mode's current moves it quickly
after a hop (below 5 the PFD/DAC's charge per unit of k leaves its line;
[the failure note](failures/settle-hop-band-ends.md)).
That holds because the bias's reference is a beta multiplier of two threshold flavours (nmos_rvt
against nmos_slvt over 92 kohm x rfac): its current is mostly their work-function difference over
R1, +11 % from -40 to 125 C, so the loop's gain Icp R1 Kv / N follows neither temperature nor the
resistors' corners; a PTAT reference carried it up 1.7 times over the range
([the failure note](failures/bandwidth-over-range.md)).

### The reference spur's margin

Each comparison dips cp by about 3 mV for about a nanosecond (the
down units from phi0 to the reference edge, then the up pulse gives the charge back). With R2 of
100 ohm its pole was at 80 GHz and only C2 filtered the dip, which left the spur 1.1 to 1.9 dB
inside its limit (-36.1 to -36.9 dBc). R2 of 1 kohm and C3 of 1.6 pF now make a real pole at
100 MHz, and the development runs gave -45.9 dBc (tt), -49.3 dBc (ss) and -41.3 dBc (ff). The
margin scales with the dip's charge (the lock offset, Iup x Tup), with C2 and C3 and with the
ring's gain; a smaller lock offset or a sample-and-hold between the pump and the ring (Meninger,
section 5.3.4) would widen it further.

### The fractional ripple

At 16+1/8 the pfddac over-cancels by 4 to 5 % (its DAC gain from the
model bench's charge deck, settled, spice/pfddac.sp's comments); the loop bench runs with the gain
word at unity and prints the 31.25 MHz sideband as `frac_sideband_dbc` (not a row), and beside it
`frac_sideband_model_dbc`, the model's prediction of the same sideband (benches/lib/frac_model.py:
the model fitted at the corner, the same channel, word and split sequence). In W7: tt -52.41
against the model's -53.70 dBc, ss -56.57 against -59.02, ff -47.57 against -47.74 dBc, within
3 dB at every corner. The ff figure was -29.0 dBc before the pfd's reset was repaired: one
comparison in lock lost the reset race and carried -49.2 fC where the others carry under 1 fC
(docs/failures/loop-ff-frac-sideband.md, docs/failures/pfd-reset-race.md); the reset now ends
only once every flop has cleared. The lock probe's DAC gain (probe_dac_gain, 0.858 at ff) is
biased by the deck's start; the loop's own comparisons (loop_dac_gain, 1.049 at ff) agree with
the charge deck.

### The pfd's blanking and its flops' hold

The pfd's reset is rst = NOR(clr, nad): it rises a chain's delay after up and q1 are both set and
falls once every flop has cleared, but nad rises only a chain's delay after up has cleared, so a
flop that sets in between is reset again. The development driver benches/dev/pfd_window.tcl
measures that window and the flops' hold on the schematic (its blank part 2026-12-22 11:22 to
11:43 UTC, its hold part 11:58 to 12:07 UTC; the figures and their conditions are in the pfd
cell's notes):

| | tt | ss | ff (-40 C) | ff, 125 C |
| --- | --- | --- | --- | --- |
| nad low after the reset | 557.5 ps | 623.2 ps | 543.2 ps | 607.0 ps |
| rst wide (reset with ref low / high) | 52.2 / 64.1 ps | 68.9 / 88.8 ps | 42.3 / 49.3 ps | 48.5 / 57.3 ps |
| an edge after rst's rise is lost up to (up, q0) | 486.2, 475.6 ps | 540.1, 529.8 ps | 473.1, 471.8 ps | 537.1, 536.2 ps |
| and taken from | 506.2, 485.6 ps | 550.1, 539.8 ps | 493.1, 491.8 ps | 557.1, 556.2 ps |
| a set flop with its clock high clears itself after its edge | held 100 ns | 63.5 ns | not run | 28.3 ns |
| a cleared flop's x, its clock high, settles at | 1.8 mV (100 ns) | 26.5 mV | not run | 15.5 mV |
| x where a ramped pull flips a set / a cleared flop | 0.25 / 0.40 V | 0.24 / 0.37 V | not run | 0.28 / 0.41 V |

An edge that comes while rst is high is lost with no output; one that comes after rst has fallen
sets its flop for one clear (28 to 59 ps through vdd/2) and leaves a few fC in cp (+4.0 to +9.0 fC
for up, -3.1 to -4.7 fC for q0 at k = 8); a later one is taken with its clean clock-to-output
delay, never delayed. So the pfd is blind for 470 to 550 ps after each reset (not for the reset
pulse's 42 to 89 ps), the shortest at ff at -40 C and the longest at ss. In lock the next edge
comes 2.7 to 2.8 ns after the reset; only in acquisition, when one input lags the other by nearly
a reference period less Tup, does an edge fall inside, and that comparison is lost.

The flops hold their state on node x (fux, f0x, f1x) while their clock is high, where nothing
drives it but the reset pulse. A cleared flop's x settles near vss (15.5 mV at ff and 125 C) and
holds. A set flop's x leaks down and the flop clears itself 28.3 ns after its edge at ff and
125 C, the leakiest corner, against the longest that the product holds it: 2 ns for fux (the
250 MHz reference's high time, when phi1 comes after the reference in acquisition; Tup in lock)
and one VCO period for f0x and f1x (333 ps at the lowest channel, 3.0 GHz). The flops stay
dynamic: the hold is 14 times the need, and a keeper on x would move the delays the loop rows
rest on.

### Fast lock

A channel hop arms a fast-lock mode (rtl/fast_lock.sv, CTRL.FAST_EN, on from
reset): once the sequencer releases the loop, for FAST.CYCLES reference cycles (185, 740 ns) the
pump runs at FAST.ICODE (15) and a transmission gate in the lpf cell puts R5 (800 ohm) across R1,
about half of R1, so that the pump's largest current charges C1 (300 pF) to the new channel's
control voltage; then both return together. The switch is off in lock (its leakage and charge
injection are in the lpf cell's comments), so the rows measured in lock do not see it. The settle
row is one hop, 16+1/8 up 5 % (872, 868 and 880 ns in W30; without the mode 1224, 1656 and 824 ns,
the model's `settle_nofast_ns`); the project's row settle_hops takes every 5 % hop within one band
(model/figures.py settle_hops), and in W30 10 of 155 hops at tt, none of 85 at ss and 32 of 229 at
ff take longer than 1 us, each with a channel within 5 % (tt) or 15 % (ff) of its band's reach from an end,
where the ring's gain falls (pending settle_hops). A longer mode ends past 1 us; a stepped return
of the code did no better, and a smaller C1 wants codes under 5
(docs/failures/settle-hop-band-ends.md; before it docs/failures/model-settle-slow-zero.md).

## The model

The phase-domain model (model/pll.py; Meninger, sections 4.1.4 and 5.2) is the charge box of each
reference period with the residue, the split and its dynamic matching, the DAC's gain and bend and
its unit mismatch, the filter as its exact RC network (R1 C1 C2 and the third pole R2 C3), and the
VCO as a phase integrator with the band's measured curve; it gives the sampled-loop transfers
(bandwidth, peaking, noise shaping) and a time-domain run (steps, settling, spurs). The model bench
(benches/model.tcl, bench `model`) measures every parameter at its corner in the same run: the ring
in every band with its real loads, the unit current at every icode and the up source, the charge
per comparison against k (benches/model/charge.tcl), the unit spread from 30 fixed seeds with
delvtrand of 15 mV an instance (benches/model/mismatch.tcl), the nominal die's decision point
(benches/model/die.tcl, seed 0 alone), and R and C with rfac and cfac; at tt it also runs the
noise estimate. At the other crossings of 0.665 and 0.735 V with -40 and 125 C (the project's rows
bw_low_range, bw_high_range and peaking_range) it measures only what the bandwidth needs: the pump's
window, the codes' DC law (no charge deck: the bandwidths read some 1 to 2 % low, the charge deck's
scale of that law at the corners' own points), the ring and the filter. The same script as bench `step` measures what the step needs, goes on to a phase
step of the corner's whole transistor loop and compares the two responses once a reference
period, and holds the die table (below). `make model CORNER=ss` runs both at one corner.

### frac_spur and the die table

**frac_spur** is the spur after the trim's own cold start (model/dac_trim.py, the logic's twin
bit for bit) on each of the 30 seeds' units: in W7 -41.77 dBc at tt, -36.87 at ss and -44.24 at
ff, met at every corner, though short of the aim of -41 dBc at ss; in W18 -55.42, -48.08 and -45.49 dBc;
in W23 (ok's pull-down one more draw), -55.36, -48.01 and -47.68 dBc; in W24 (the trim's phase through a second clk_div stage: another realisation of the dither against the residue pattern), -45.22, -45.82 and -45.48 dBc; in W26, the results table's run (the bias's reference of two threshold flavours and the code table 5 6 6 5 5 5 6 5: other unit currents and codes at the channel), -48.37, -43.98 and -48.45 dBc. The charge box gives the up
source from the reference to phi1 + Tup' where phi1 comes after the reference, as the pfd cell
makes it (docs/failures/model-up-pulse-phi1-late.md): with it the row moves by -0.2 to +1.8 dB
(model runs on W7's parameters).

**In lockstep.** The trim's cold starts of the 30 seeds (1048579 comparisons each), and those of
the die table's 30 dies, run side by side (model/pll.py Lockstep with the trim's lanes,
model/dac_trim.py DacTrims): one pass of NumPy operations over all of them a comparison, each
die's lane the scalar loop's operations in the scalar loop's order. A pass over 30 dies costs
about what five comparisons of the scalar loop cost, and over one die not much less (73 against
88 us, the scalar loop 14 us; the model's timing of 2026-12-22 00:51 UTC, both forms interleaved
on one core), so the scalar loop (simulate) keeps the single runs. On the committed parameters
the lockstep's rows were the scalar loop's: frac_spur at tt (30 seeds), ss and ff (seeds 1, 8,
15, 22 and 30), and frac_spur_die on a table of 30 dies built from params_tt.json (each die's lock
point, up source, up pulse, decision point and DAC gain moved by a few per cent, one decision
point at 650 ps after L0, which ends in dp_fail): every word, flag and convergence time equal,
the held and thermometer spurs within 1e-8 dB, the spurs while the trim tracks after the cold
start within 7.1e-6 dB. With math's exp in the lockstep in place of NumPy's (which differs from
it in the last bit for some 5 % of arguments), seeds 5, 9 and 22 at tt gave the scalar rows bit
for bit, those spurs too: the loop carries the last bits of exp through a million comparisons
(the model's comparison runs of 2026-12-22, 00:03 to 00:33 UTC).

**The die table** is the step bench's (so that the model bench, which the filter's planted fault
reruns, stays short): the nominal die and the unit spread's 30 seeds, every device of the bias,
the units, the up source and the pfd drawn per die; each die's lock point, up pulse and bb's
decision point; a die whose lock point lies outside its first comparisons runs lock decks of its
own around it; a die that still cannot be measured (its lock point beyond what a die deck reaches,
or a deck that stops) is a failed die with its cause, never a missing one. Beside it the bench
prints each die's spur after its own trim: `frac_spur_die_dbc`, the worst over all 30 dies, only
when every die was measured, and `die_yield`, the dies of the 30 that meet -35 dBc after their
own trim, with a line for each die that does not and its cause. The yield was low in W8 to W12
(10, 13 and 6 of 30 at tt, ss and ff in W8; the rows die_yield and bb_spread stood in
signoff/pending until W14): the up source's spread against the units moved the lock point from
some 40 ps to beyond a reference period, and with it bb's decision point against the trim's reach
(docs/failures/model-die-uncounted.md, docs/failures/pfd-die-mismatch.md). Since W14 (the pfd's
reset delay and bb's replica as static chains) every die is measured and meets -35 dBc after its
own trim: in W18 frac_spur_die_dbc -40.37, -41.28 and -44.08 dBc at tt, ss and ff, in W23 -38.78,
-38.19 and -41.82 dBc, in W24 -40.37, -39.57 and -40.28 dBc, in W26 -41.40, -38.96 and -41.11 dBc (one die at ss
trimmed beyond 1 % of exact) ([Matching](#matching));
what is left of the up source's spread is pending pump_matching.

## Noise

The jitter row is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so benches/model/noise.tcl measures the ring's impulse sensitivity from 36 charge
kicks in one transient and each block's device noise with .noise at its bias points, and
model/noise.py shapes them through the loop and integrates from 100 kHz to 100 MHz ([The jitter estimate](noise.md)).
The ring and its replica dominate, then the filter (W14 at tt: 2.61 ps in all, and 2.61 ps in
W18, in W23 and in W24; 2.74 ps in W26, whose pump current at tt is some 11 % lower, and in W30,
the results table's run, with the filter of C1 300 pF; the reset delay's
static chain 0.20 ps, the bias 0.26 ps; at channel 16+1/64 the trim's dither is off in lock). `make noise` runs it alone, in about 230 s of one core.

## The logic

`deltatile_ctrl` (rtl/, one module a file; the register map is the comment block of rtl/regs.sv):
the accumulator, the residue modulator with the shape-mismatch table, dynamic matching of the 16
units (a register bit turns it off), band search, the DAC-gain trim (below), lock and loss-of-lock
detection, the start-up sequencer (any failure parks the loop with hold = 1 and raises cal_failed,
and retries the whole sequence RETRY.MAX times, 3 from reset, before it stays parked; a loss of lock
in LOCKED goes back to LOCKWAIT RETRY.MAX times and parks at the next), the fast-lock mode of a
channel hop and the registers. Its reset values are a working default. The bench `logic`
(benches/logic.tcl, `make logic`) closes its loops around a real-number model of the analog loop in
SystemVerilog with the phase-domain model's equations and tt parameters (model/params_tt.json),
checks that model's phase step against model/pll.py's, runs 34 cases (the fast-lock hop, the trim's
cold start through slips, the channel's crossing, the sequencer's retries and its ways out of the
trim, band search at N = 12 and a pull-in from above among them) and the Icarus reset test. The
model runs as one process of events in time order (benches/logic/loop_model.sv): the divider's edges
come where the VCO's phase reaches the mmd's count (found by Newton's method on the closed form of
the filter and the phase between two events, never set back), with the ratio's bits taken at the
mmd's own points, 8, 4 and 2 VCO periods before phi0 (spice/mmd.sp), phi0 one VCO period wide and
phi1 one period later; the pfd's three flops pair each reference edge with the divider edge that the
cell would take, with its reset Tup' after the later of up and q1 and its blanking after the reset
(the pfd cell's notes), so a second phi0 before the reference, or an edge in the blanking, is lost
as in the cell. Until commit 9d3524e the model emitted one phi0 a comparison and set an overshot
phase back to its count, so band search read the upper bands low at N = 13 and chose band 7
(docs/failures/logic-model-fast-phi0.md); on the model as it is, band_n12 reads the eight bands'
counts -79 -58 -32 +3 +50 +117 +222 +400 at 12+1/64 against the curves' -79.2 -58.5 -31.9 +2.3 +50.0
+117.1 +222.1 +400.3 and takes band 3, and pull_above, released at 5.610 GHz (+23.8 %), loses 661
edges in the pfd's blanking and locks in band 6 after 4226 cycles (both fail on the model of
9d3524e; the bench, `SIGNOFF_DIR=build/lg-div2 tclsh benches/logic.tcl --jobs 2`, a development run
of 2026-12-22 19:57 to 20:05 UTC on commit 18eb71b, logic: 0 failures, 27 cases, the sequencer's new
cases not yet in it). Icarus runs the cases but the five full cold starts of the trim (trim_hi,
trim_lo, dp_lo, dp_hi and trim_slip, 1048575 reference cycles each), which Verilator runs from the
same two files, built once a run (the build and the first four took 40 s of processor time where the
four took 1528 s in Icarus, the bench's runs of 2026-12-22 00:25 and 2026-12-21 23:51 UTC, the
failure note "The logic bench's cold starts in Verilator"; two-state, so the checks of unknown
outputs are Icarus's, in the other cases and the reset test). Two cases put bb's decision point at
the ends of its measured spread under a whole die's mismatch (dp_lo, dp_hi); their trim checks are
listed misses (dp_lo's passed at +0.14 % in the run on commit 18eb71b above, one draw of the scatter
below; dp_hi ends in DP_FAIL), counted apart from the bench's failures (`listed_misses`, each named
in a '#' line; benches/logic.tcl keeps the list and the reasons, open items of the design: at dp_lo,
-161.6 ps after L0, the first-order dither's timings are sparse, some 3,600 of the cold start's
comparisons update the word, and the word scatters over the dither's realisation by some 0.7 % sd,
so one cold start in five misses 1 %; at dp_hi, +587.3 ps, the decision point lies beyond the
timings' reach, L0 - Tv to L0 + 2 Tv at 16+1/64, and the cold start ends in DP_FAIL; the bench's
dp_lo and model/trim_reach.py's are two draws of that scatter, which `model/trim_reach.py --seeds K`
prints: docs/failures/logic-trim-lms.md, its part on dp_lo and dp_hi).

The sequencer (rtl/seq.sv, its header has the states) keeps a cold start's word only when TRIM
leaves to LOCKED, after CONFIRM's cycles of lock. Every other way out of TRIM refuses it (the trim's
en low for one cycle clears its done, so the next run is a cold start from GAIN): a loss of lock in
the cold start or in CONFIRM, to LOCKWAIT, or, once COLD_MAX of them (2; RETRY.COLD counts them, and
an elaboration check holds COLD_MAX to 0..3) have restarted it, to FAIL with TRIM_FAIL; and a
restart in TRIM. The way out at an end stop keeps its flags to be read (TRIM_SAT), and a cold start
is owed all the same. STATUS.TRIM_DONE is thus cleared by every way out of TRIM but LOCKED and an
end stop, STATUS.TRIM_FAIL covers COLD_MAX + 1 losses of lock in the trim, and STATUS.LOCK_FAIL the
park for losses below. The residue modulator takes the trim's gain word while the trim's run has its
own word (from the run's second cycle) or while its last result is good (done, with neither TRIM_SAT
nor DP_FAIL), and GAIN otherwise, so a saturated, refused or interrupted word never drives the
residue through a retry's band search and lock; TRIM_GAIN (0x07) reads the word applied. Losses of
lock in LOCKED are counted (RETRY.LOSS): RETRY.MAX of them go back to LOCKWAIT, and the next is
LOCK_FAIL, parked at once, without a retry (a loop that keeps losing the lock it finds would
otherwise go between LOCKED and LOCKWAIT for ever). The count clears on a restart, a reset, a retry,
and after LOCK_HOLD = 16384 cycles (65.5 us) of LOCKED in one stretch: losses that far apart are
separate events that the loop recovered from. A parked loop retries when RETRY.MAX is raised above
RETRY.COUNT (and, after a park for losses, above RETRY.LOSS); RETRY.MAX = 0 parks at the first
failure and at the first loss of lock in LOCKED. RESET waits, besides the trim's quiet, for the
phase that frac_acc has taken (phi_q, handed back beside the residue) to read 0 at two falling edges
in a row, at most CROSS_WAIT = 64 cycles: the trim's quiet alone read the trim's own phase, and a
phi0 edge missed at the dither's last comparison delayed the last step by one divider edge, into
band search's first count; the phase taken follows the step to the edge that adds it, however many
edges the crossing takes. After a sequence in which the dither never ran RESET lasts its one cycle,
as before. The cases cold_max, conf_refuse, conf_restart, retry_raise, retry_zero, flap and
tail_slip check these rules (each of cold_max, conf_refuse, conf_restart and flap, and trimsat as it
is now, failed on the sequencer before them, and tail_slip with RESET's rule of the trim's quiet
alone; scratch runs of 2026-12-22 19:37 to 19:39 UTC, logic); tail_slip reads 5 and 6 reference
periods with no phi0 edge from the dither's last step on and no falling edge in band search with a
step left to add. The bench with them, `SIGNOFF_DIR=build/lg-seq tclsh benches/logic.tcl --jobs 3`
(a development run of 2026-12-22 19:29 to 19:35 UTC on commit 34251a0, logic, the loop model before
its divider edge by edge): 0 failures, 3 listed misses, 32 cases, 4 of them refusing a calibration
that cannot succeed (flagged, parked, never locked), no unknown output after reset. No run of the
bench on the merged logic, with both the sequencer's cases and the model's divider, is named here.

### Crossings between the logic's edges

The two clocks keep a phase only in lock (phi0 some 0.1 to 1.5 ns ahead of the reference's rising
edge); in power-up, band search, pull-in, a hop or a loss of lock they keep none, so every path
between them is made safe at any phase (rtl/deltatile_ctrl.sv, its paragraph "Crossings"). The
divider's count crosses as a Gray code through two flops (div_count). The channel crosses as one
word, N and F together, through a full handshake (rtl/chan_cross.sv): the word stands still in the
reference's domain while a request toggles through two phi0 flops, the divider's side takes the
whole word on the toggle, and the acknowledge comes back through two reference flops before the
word may change; a write of CHAN_F commits it with the staged CHAN_N, and a channel outside 12..24
is refused (STATUS.CHAN_REFUSED, the running channel kept, no restart). The reset reaches phi0's
domain through a synchroniser (rtl/rst_sync.sv: asserted at once, released on the second phi0
edge); the accumulator takes as its reset state what two updates of the reset fraction leave, so
that the loop deck's start is unchanged (the Icarus reset test and the co-simulation smoke check
the ratio and k from the first edge). The residue, its dither phase and its shape correction are
sampled at the reference's falling edge: outside lock a word may be torn, which moves one
comparison's split and leaves the residue modulator's remainder another valid state, and the trim,
the one reader that keeps anything, runs only from a lock with lock watched, its word refused when
lock is lost in its cold start or just after it. The sequencer enters the trim's cold start only
from a plain lock, restarts it when lock is lost (twice, then TRIM_FAIL), retries a failure and
counts the losses of lock in LOCKED (register RETRY: its count, the losses and the park
readable; [the logic](#the-logic)).

Every flop whose input comes from the other clock domain is an instance of one module,
rtl/cdc_capture.sv: a plain bank of W flops on clk's rising or falling edge, with an enable and an
asynchronous reset, and nothing else (the crossing's own logic stays in the module that uses it).
Its instances are the channel word into n_d and f_d (u_chan.u_word, loaded only while the word
stands still), the request's and the acknowledge's first synchroniser flops (u_chan.u_r1,
u_chan.u_a1), the Gray code's first synchroniser flops on clk_ref's falling edge (u_cnt.u_s1), the
trim's phase on phi0's rising edge (u_phase_d), and the residue, its dither phase and its shape
correction on clk_ref's falling edge (u_res_q, u_phi_q, u_corr_q). Its netlist is the flops that the
crossings had before it (`tclsh flow/port_check.tcl`, a development run of 2026-12-22 19:17 UTC on
commit caa4264, flow: pass, 994 flops as before, the same output slacks but locked's, 851.85 ps
against 844.71), and the SDC finds the synchronisers' first flops by these names (a count guard
stops synthesis on a name that finds no pin). The logic bench compiles in its place a model of the
same name and ports (benches/logic/cdc_capture.sv; every other user, the flow, tests/rtl and the
co-simulation, compiles the product's file) that takes a word whose bits changed less than T_SU = 40
ps before the edge old or new by a seeded draw, bits that change within T_SU of each other as one
word still settling, and a bit that changes at most T_H = 40 ps after the edge as a late resolution,
q taking the new value then or keeping the old one (xorshift32, one sequence an instance, seeded
from its hierarchical name and +cdc_seed, 0 by default). The window is DFFHQNx1_ASAP7_75t_R's at the
slow Liberty corner, up to 34.2 ps of setup and 37.6 ps of hold for clock and data slews up to 80 ps
(four times the SDC's 20 ps clock transition), rounded up; the model costs no measurable time (lol
20.18 s with it, 20.16 s without). The case async_chan makes, after its start and a lock at 20+1/64,
41 commits in turn of 16+0 and 20+1024, each a restart into band search and each written at the
falling edge from which the bench predicts a phi0 edge within 30 ps of the commit's rising edge; it
reads the divider's channel 50 ps after every phi0 edge and checks that it is one of the two whole
channels at every edge and changes once a commit, that u_chan.u_word sees no near capture, that the
Gray code is never torn, that at least 20 commits are met within the window (a plain register would
take a mix at each with even odds) and that the multi-bit crossings see at least 100 near captures.
The residue's capture may be torn, its stated tolerance (its count is printed). In the bench's run
`SIGNOFF_DIR=build/lg-meta3 tclsh benches/logic.tcl --jobs 2` (a development run of 2026-12-22 19:45
to 19:53 UTC on commit 58f7ef6, logic, the loop model before its divider edge by edge): 30 of 31
aimed commits met within -40 to +40 ps, 269 near captures on the multi-bit crossings (u_res_q 124,
51 of them torn, of 23853 captures; u_cnt.u_s1 145, none torn; none at the others), the divider's
channel changed 42 times with no torn word. The case ends with no lock after the commits: the loop
model carries the divider's phase over every comparison of band search, which with 15 commits and
more left lock_det declaring lock 100 to 280 ppm off the channel (a limit of
benches/logic/loop_model.sv, not of the logic: the pending row logic_model_band_debt). The planted
fault tests/faults/chan_plain_register.patch makes u_word a plain register (it takes {n_c, f_c} at
every clk_div edge); tests/test_chan_cross_fault.tcl runs async_chan on a patched copy and requires
the whole-word check to fail with a torn word printed, and the case to pass on rtl/ as it is (`tclsh
tests/test_chan_cross_fault.tcl`, 2026-12-22 19:43 to 19:44 UTC on commit f424a26, logic: 13 passed;
with the patch 18 torn words, 60 changes for 42 commits and 38 near captures at u_chan.u_word). The
phase's tolerance, healed at the next edge, cannot be exercised in async_chan (the trim is off
there); trim_slip counts a comparison off the bench's phase within 6 falling edges of a near capture
of a phase word apart and checks that there is at most one such comparison a near capture.

The trim's phase crosses through two clk_div registers: phase_d, the capture (u_phase_d), and
phase_q, the second stage, its only reader, which alone feeds frac_acc's adder and its kept phase
pl. A capture still settling at the next edge thus cannot reach the adder and pl as two different
words, the lasting offset that the crossing was built to remove; the path from the capture to the
second stage is held to 300 ps ([the logic's constraints](#the-logics-constraints)). It costs one
cycle of latency: frac_acc adds at edge n the phase that the capture took at edge n - 2, and
dac_trim's quiet waits one edge more, rising two comparisons after its phase returns to 0
(tests/rtl/tb_phase_slip.sv reads quiet at falling edge 6 at the second order and 5 at the first, 5
and 4 before), so the sequencer leaves RESET one reference period later after a run falls. The
model's twin (model/pll.py's simulate and Lockstep) adds the phase returned one cycle before.

Every crossing between the logic's edges goes through a register at its receiving edge: n and the
accumulator's fraction are taken on phi0's rising edge, the residue, its shape correction and the
gain word on the reference's falling edge, and bb once more inside the trim, so that no datapath
runs in part of a period. Read straight across, the trim's update (a product and a 31-bit sum
behind bb) had 1.85 ns where it takes 3.1 ns at the slow Liberty corner, and the first placement
timed -1348 ps (docs/failures/flow-half-period-paths.md). The change keeps the residue and the
split aligned with the comparisons they cancel (the logic's own tests, tests/rtl/, check it in
the co-simulation wrapper, and the loop bench at tt on the changed logic, run T1 of 2026-12-20
ended 00:47 UTC, printed CI4's figures again: 13.424 ppm, ref_spur -46.30 dBc, the 31.25 MHz
sideband -51.93 dBc) and moves the trim's blocks by one comparison (model/dac_trim.py, its Python
twin, takes the same delays; the logic bench's run L1 on it: 0 failures in 16 cases).

### The DAC-gain trim

rtl/dac_trim.sv (its header has the whole algorithm; model/dac_trim.py is its Python twin, bit
for bit, tests/test_dac_trim.py and tests/rtl/tb_dac_trim.sv check the two against each other) is
a sign-error LMS on the cancellation gain word. It runs at the channel's own fraction with the
loop locked: a xorshift32 dither on the accumulator (the second difference of white words at
N >= 21, the first difference below; its sum telescopes, so the mean frequency does not move)
makes every residue uniform and independent of the others, and the trim correlates the sign of
bb with a geometric sum of the past residues (lags 2 and on, less the split's remainder). That
correlation is proportional to the uncancelled share 1 - g of the residue's charge and does not
depend on where bb's decision point lies, provided that the decision point lies where the
comparisons' timings reach (a tracker of the decision point gates the updates). A cold start of
1048575 comparisons (4.19 ms) runs after reset, after TRIM_EN is set, or after a cold start that
failed or whose word the sequencer refused ([the logic](#the-logic)); the sequencer declares lock after it (the register map, rtl/regs.sv). Its gear goes by the
count of updates: a step of Z/2 for the first 512 updates, Z/4 to 2048, Z/16 after. Then the trim
tracks in the background while the loop is locked (at N >= 21, 5.25 GHz and up; below, it holds
its word with the dither off) and across channel writes, which keep the word. A cold start in which bb never toggled
(DP_FAIL: the decision point outside the comparisons' reach) puts the word back to GAIN; one that
ends at an end stop (TRIM_SAT) parks the loop and raises cal_failed.

The trim's reach over the decision point, as the logic had it before the cold start C3 (262144
comparisons, the gear by comparisons, the second-order dither from N = 14; model/trim_reach.py: the
cold start's word against the exact one, and the spur with that word held, as the decision point
less the lock point L0 is moved from -300 to +600 ps, every other parameter the corner's,
model/params_*.json of the development runs of 2026-12-20; one dither seed a point; 2026-12-21;
ps after L0):

| corner, channel | word within 1 % | spur <= -35 dBc | the cold start's 512 updates (no DP_FAIL) |
|---|---|---|---|
| tt 16+1/64 | -50 .. +100 | -200 .. +500 | -300 .. +565 |
| ss 16+1/64 | -75 .. +125 | -200 .. +350 | -300 .. +550 |
| ff 16+1/64 | none at 0 ps | 0 .. +150 | -300 .. +550 |
| tt 12+1/64 | none | -150 .. +400 | -250 .. +575 |
| tt 23+63/64 | -25 .. +250 | -125 .. +325 | -200 .. +375 |

The ends of the last column are the dither's span: the comparisons' timings under it centre on
L0 + Tv/2 and reach about 1.75 Tv either side (1.25 Tv for the first order), fixed in VCO periods. Inside
it the word's error comes from three things: the gear steps by comparisons, not by updates, so
that where updates are rare the word stops short of exact from the register's 512 (4 to 5 % above
exact); the dither's own realisation scatters the word by 0.43 % rms; and where the dither's whole
periods bring phi1 after the reference the charge is no longer straight in the timing, which
biases the word (+1.08 % at +150 ps at tt, +3.06 % at +125 ps at ff, 12+1/64). A narrower gate,
more lags in the regressor were tried in the model and not taken (docs/failures/logic-trim-lms.md).

The cold start as built now (C3: the gear by updates, 1048575 comparisons, the first-order dither
below N = 21) came from a second study in the same model (a scratch copy of the twin, the
parameters of 2026-12-20, equal units, the decision point -150 to +250 ps after L0 in 50 ps steps,
one dither seed a point; 2026-12-21): the word within 1 % of exact over the whole span at tt, ss
(but +100 ps, +1.16 %; two more seeds +0.60 and +0.22 %) and ff 16+1/64, and at 12+1/64 and
23+63/64 at every corner but ff 12+1/64 (-150 .. +50 ps there: L0 lies below the 2 Tv that the
first order's timings need to keep phi1 before the reference, a bound of the charge law and not
of the trim). The longer cold start halves the word's scatter over the dither's realisation
(0.5 % sd after 262144 comparisons, 0.2 to 0.3 % after 1048576); the gear by updates takes the
same steps wherever the decision point lies; the first order keeps the comparisons' timings above
L0 - Tv, so that at 16+1/64 fewer of them bring phi1 after the reference. The figures and the
logic bench's run on it (L2) are in the failure note (its fix and its run): there the logic's cold start
at 22+1/64 (second order) did not trim, because a slip before the loop had settled left
frac_acc's 18-bit dither phase, then a running sum of the increments that it took, an offset that
the second-order phase then wraps. The trim now hands frac_acc its phase itself (18 bits, within
+-2 periods), through the crossing's capture register at phi0's rising edge and a second
clk_div stage ([crossings](#crossings-between-the-logics-edges)); frac_acc adds the
difference from the phase it took at the edge before and hands back the one it took beside the
residue, so a missed, doubled or torn edge heals at the next edge and every residue is paired
with a phase that the trim gave (rtl/frac_acc.sv; tests/rtl/tb_phase_slip.sv plants the three
events, and fails on the running sum, tests/faults/trim_phase_running_sum.patch). The logic
bench's case trim_slip runs that cold start at 22+1/64 (DAC gain x1.2) begun before pull-in, with
four kicks of vctrl in it besides: 113 slips and 112 double edges of phi0 in its 1048576 dithered
comparisons, none paired wrongly, the word +0.30 % from exact (the bench, `tclsh benches/logic.tcl
--jobs 2`, a development run of 2026-12-22 11:26 to 11:28 UTC on commit a2e3e2d, logic; W23 gave
113 slips, 111 double edges and the same +0.30 %); the logic with the running
sum, as it was, on the same case (a scratch copy of its rtl/ under this bench, Verilator,
11:19 UTC) paired 1045637 of them wrongly and ended +11.20 % off. The case now takes the
product's own path (lock_det's lock, TRIM entered by the sequencer), with sixteen reference phase
steps in its cold start and a second check, that every residue lies on the accumulator's grid:
29 slips and 29 double edges, 0 of 1048576 comparisons paired wrongly, 0 of 1048575 off the grid,
the word +0.06 % (the run on commit 34251a0 named in [the logic](#the-logic)). With the crossings'
model, on the case as it was before (the run on commit 58f7ef6 named in
[crossings](#crossings-between-the-logics-edges)), 191 near captures of the phase words left 165
comparisons off within 6 edges of one, none otherwise, the word +0.30 %; with the model's divider
edge by edge (the run on commit 18eb71b), 223 slips and 818 double edges, the word +0.06 %.
The estimate still hangs on
where the decision point lies (the first order's reach is L0 + Tv/2 +- 1.25 Tv: at 16+1/64 the
model's cold start ends in DP_FAIL at +587.3 ps): the decision point is to sit near L0 + Tv/2 on
every die (the row bb_spread, in signoff/pending until W14, whose die tables put every die's
decision point inside the cold start's reach: [Matching](#matching); the logic bench's dp_lo and
dp_hi cases at the ends of W11's spread stand as listed misses, pending trim_range).

The dither moves the divider's edges by whole VCO periods (cycles of N - 4 to N + 5 periods at
N >= 21, N - 2 to N + 3 below) and adds to the output's phase the share that the cancellation does
not remove; the noise estimate carries it as its own source (model/noise.py) where it runs in lock.
It stays on in lock at N >= 21, so that the trim tracks there; below N = 21 it runs only in the
cold start, and the trim holds its word in lock: no background tracking at 12 <= N < 21 (before
C3 the trim tracked from N = 14), and no dither row in the noise estimate at the jitter row's
channel 16+1/64. Its cost where it runs, from the model's time domain (theta's jitter from 0.1 to
100 MHz with the word at 1/dac_gain and no device noise; the studies of 2026-12-21 in the failure
note): at 16+1/64 the second order would give 1.858 ps at tt and 2.840 ps at ff on, the first
order 2.846 ps at tt and 3.229 ps at ff (0.256 ps with it off at tt); at 12+1/64 the first order
adds 4.91 ps at tt and 5.18 ps at ff (the excess over the dither off). The PFD/DAC's
linearity at the lowest channel, 12+1/64, the word held: with the dither off the spur reads -49.4
dBc at the exact word at tt (-59.4 at ff), -39.3 and -40.3 dBc 1 % either side (ff -40.3 and
-42.6), and -44.2 dBc at the word that the tt cold start reaches there (0.60 % below exact).

### The logic's layout

`flow/run.tcl` takes `deltatile_ctrl` through the kit's stock OpenROAD flow (ORFS under
`$FLOW_HOME`, platform asap7) with its own three files and nothing else of the flow's:
`flow/config.mk` (slang as the front end, synthesis at the slow corner, timing repair at the slow
and fast Liberty corners, a square core at 40 % utilisation, a hold margin of 20 ps, detailed
routing ended at its 20th iteration), `flow/deltatile_ctrl.sdc` and `flow/post_cts.tcl` (after the
clock tree: the SDC read again with the clocks propagated, timing repair, legalisation). Then
`flow/report.tcl` times the routed design with the flow's extracted parasitics at each Liberty
corner, one corner a session, and the bench `flow` prints the routing violations, the derate, the
four slacks, the cells, the area and the logic's power. The derate is measured, not read from the
SDC: the data path of a long register-to-register path with the derate against the same path
without it.

### The logic's constraints

The SDC states the clocks as they are in lock, and phi0 besides at band search's fastest rate.
clk_ref is the 250 MHz reference. clk_div, phi0 retimed to the VCO, runs at the same rate 769.7
ps ahead of it, with 730 ps of uncertainty against it. The lock point L0 is taken at three sigma
of a whole die's mismatch, 440.7 (ff) to 813.0 ps (ss) (W18's die tables: the step bench at tt,
ss and ff, 30 dies each, every device of the pump and the pfd drawn, the bias's icode branches
as a thermometer, schematic; the SDC's comments give the figures), and a comparison's own timing
moves phi0 earlier by tau VCO periods, tau the accumulator's residue less the trim's dither
phase: from -2 to 3 periods at N >= 21 (Tv <= 190.5 ps) and from -1 to 2 below (Tv <= 333.3
ps), so phi0 leads by 59.7 to 1479.7 ps, the range that the SDC's edge and uncertainty cover.
k, band, icode, hold and fast change on the falling edge and are required 1580 ps before the
next reference edge (phi0 up to 1479.7 ps ahead, and 100 ps for the core's driver and the
unit's switch), and may not change until 888 ps after it (the reset comes Tup, at most 661.8 ps
at ss, after the later of the reference and phi1, which comes up to 225.9 ps after the
reference); ratio must settle within (L - 8) VCO periods of phi0, L the divider cycle then
running (spice/mmd.sp's taking points): the DAC-gain trim's dither makes L run from N - 4 to N +
5 at N >= 21 (N - 2 to N + 3 below), so the least budget in lock is 2 periods at 12+63/64,
615.4 ps, less 50 ps for the core's drv buffer (required 3435 ps before the next phi0 edge).

A second clock on phi0's port, clk_div_bs, times clk_div's own paths at the fastest rate that any
state makes on the fastest ring of the operating range: band search at band 7 at the preset control
voltage with N = 12 and no dither, 12 VCO periods a divider cycle, on the ff ring at 0.735 V and -40
C, 10.156 GHz (8.467 GHz at 125 C), so 12 / 10.156 GHz = 1181.6 ps, taken down to 1181, with a VCO
period of 98.47 ps (the ring bench's curves with three points a band, `RING_POINTS=3 signoff sim
signoff/deltatile.toml ring --corner ff --at temp=-40,125 --out build/ring_ff3`, a development run
of 2026-12-22 19:01 to 19:04 UTC on commit 9d3524e, schematic; the model's ff curves,
model/params_ff.json, give 10.142 GHz, 1183.1 ps, the same ring). The other states on that ring are
slower: a restart 24 -> 12 with the ring still at the old channel, at most 6.25 GHz / 12, 1920 ps,
and with the ring pulled to the top of the window in the highest band that band search picks there
(band 5 at -40 C, 9.022 GHz; band 6 at 125 C, 8.575 GHz) 1330.1 ps (1399.5 ps at 125 C); pull-in at
the top of the window in the band picked for the channel at most 2522.5 ps (band 0 at 12+F); lock
and the trim's cold start 4000 ps, and a cycle of N - 4 at 3.0 GHz 2.67 ns. The ring and the logic
share a die's supply and temperature but not its process (the ring's starved LVT stages and the
logic's RVT cells need not sit at one process corner), so every Liberty corner is timed at that one
period (the slow one, which binds, the fast one, and the typical one for power; flow/report.tcl
names the corner to the SDC, which stops on one it does not know). Before, each Liberty corner was
timed at its own process corner's ring (the slow one at ss's 2127 ps, the fast one at ff's 1183 ps),
and the ff ring against the slow Liberty corner failed by -472.4 ps on frac_acc's path from f_d to
the ratio, some 1.6 ns routed: frac_acc's sum acc + f + phase - pl is now two carry-save levels and
a 21-bit Kogge-Stone prefix adder (its wires kept, or synthesis folds the prefix back into a chain
of full adders), and the ratio is selected by the carries from 32 candidates sat(N + c) made from N
alone, the same integer function at every edge (400,000 random edges with torn words against the
former module, no difference), so the residue and ratio sequence from reset is unchanged. The ratio
must settle within 4 VCO periods of phi0 at that rate, less the drv buffer's 50 ps: 4 x 98.47 - 50 =
343.9 ps, 838 ps of output delay against clk_div_bs (1468 ps at the slow corner before, 839 at the
fast). The two clocks of the port are physically exclusive, and clk_div_bs has no phase to clk_ref
(a clock group). The crossings that hold only in lock (the residue, its dither phase and its shape
correction to clk_ref's falling edge, the trim's dither to phi0 through two clk_div registers, the
capture phase_d and the second stage phase_q) are timed with the lock's phase; the path from the
capture to the second stage is held to 300 ps (a flop's clock-to-output and a short wire, the
clocks' latency counted), which leaves a capture 1181 - 300 = 881 ps, less the second stage's setup,
to settle at the fastest rate and 3.75 ns in lock; the crossings through synchronisers (div_count's
Gray code, the channel word's holding registers and its request and acknowledge into their first
flops) are held to one band-search period with the clocks' latency left out, and have no hold check;
rst_n's paths into the reset synchroniser's two flops are not timed, and its output's release is
timed as recovery and removal at every clk_div register, at both rates. The tree step of the flow
takes one clock a port, so clk_div_bs is stated from the tree on
(docs/failures/flow-cts-two-clocks.md), and the logic's power is taken at the lock's clocks without
it. The register port's budgets count from the mean clock arrival at the registers; a 5 % derate
early and late. Beside the specification's row flow_setup_slow (at least 0 ps) the project's own row
flow_setup_slow_margin asks for +50 ps (signoff/deltatile.toml), which the flow's timing repair aims
past with a setup margin of 75 ps (flow/config.mk), so that a change that eats the margin fails
before it eats the slack itself. W12's cells and logic had 684 ps ahead, 760 ps of uncertainty and k
required 1524 ps before the reference (L0 516.5 to 566.0 ps over the corners on the nominal die, the
second-order dither from N = 14); the die tables of 2026-12-21 (the binary icode branches) gave
803.7 ps ahead, 713 ps, 1597 and -835 ps. The flow's figures on these budgets: the development run
named in [the figures](#the-logics-layout-figures); a whole run's, when one is made, in the results
table.

A slip found while building the planted fault `sdc_ratio_ref_clock` (the ratio outputs' two budget
lines written against the reference in place of phi0) is worth knowing: with the ratio's -max line against the
reference and its -min line against phi0, the -min line (no -add_delay) removes the -max one, and
the ratio keeps no setup check at all, which no slack can show (docs/failures/sdc-output-delay-replaced.md).

### The logic's layout: figures

Figures from W7's flow bench (`tclsh flow/run.tcl` inside the whole signoff run on a clean clone
of commit a2d54d8, 2026-12-20, 1712 s of wall time and 4285 s of processor time; the routed
logic, so source: flow): no routing violation; the derate measured at 5.000 % early and late at
both corners; setup slack +112.95 ps and hold slack +57.28 ps at the slow Liberty corner (the
platform's SS set, 0.63 V, 100 C), +285.09 and +10.88 ps at the fast one (FF, 0.77 V, 0 C);
8,505 cells, 1,061 um2 of them in a core of 2,394 um2 (44.3 %); the logic's power at 250 MHz
7.19 mW at the typical Liberty corner (4.94 at slow, 10.39 at fast), an estimate with OpenSTA's
default switching activity, not a simulated workload: it lets every register with a feedback
through an adder (the trim's LMS word, the accumulator, the dither's generator) toggle at its
ceiling (docs/failures/logic-trim-lms.md has the reading). The development run F3 (2026-12-20
01:11 UTC, before the trim's LMS) gave +344.8 / +64.3 ps slow, +683.2 / +19.1 ps fast, 7,078 cells
and 2.37 mW; the trim's datapath and the SDC's wider phase spread between the clocks (the dither's
whole periods) took the slow setup slack to +112.95 ps. The Liberty corners are the platform's own:
SS at 0.63 V and 100 C, FF at 0.77 V and 0 C (the operating conditions that the platform's
Liberty files state: PVT_0P63V_100C and PVT_0P77V_0C). The kit has none at the specification's ss
(0.665 V, 125 C) or ff (0.735 V, -40 C) point, so the flow's slow corner has the lower supply but
the cooler die, and its fast corner the higher supply but the warmer die; no Liberty was made for
the specification's corners.
The [results table](../README.md#results) gives W26's figures, not these: setup +78.64 ps and
hold +48.08 ps at the slow Liberty corner, +186.38 and +11.06 ps at the fast one (the table's
reset values in rtl/icode_table.svh changed; W24: +76.87, +54.04, +187.26 and +14.19 ps; W23: +83.29,
+57.59, +212.53 and +11.99 ps, clk_div_bs then 2127 and 1183 ps; W18: +14.44,
+62.21, +199.45 and +16.24 ps, the same as W14's, rtl/ and flow/ unchanged then; W14's k, band and icode required 1597 ps before the reference in
place of 1524, [the logic's constraints](#the-logics-constraints)). With clk_div_bs at 1181 ps
at every Liberty corner, the carry-save frac_acc and the phase's second stage, the development
run `SIGNOFF_DIR=build/fl-sdc tclsh flow/run.tcl` (2026-12-22 19:51 to 20:12 UTC on commit
4a5359c, the routed logic, so source: flow; 3,630 s of processor time and 1,255 s of wall time)
gave no routing violation, the derate at 5.000 %, setup slack +70.22 ps (ratio[3] against
clk_div_bs) and hold slack +54.64 ps (phase_d[17] to phase_q[17]) at the slow Liberty corner,
+190.52 ps (phase_d to phase_q, the 300 ps bound) and +14.60 ps (phase_d[17] to phase_q[17]) at
the fast one, 8,822 cells, 1,114 um2 of them (44.86 %), and the logic's power 5.18 mW at the
typical Liberty corner. The routed design timed again for named paths (OpenROAD on the run's
final database and parasitics, slow Liberty corner): frac_acc's worst path, phase_q to the ratio's
register, +123.49 ps, f_d to the ratio's register +127.57 ps (the former frac_acc's -472.4 ps at
1183 ps), the core outputs +83.23 ps, the capture's path +81.96 ps; `tclsh flow/port_check.tcl
--out build/pc` (a development run of 2026-12-22 20:13 to 20:14 UTC on commit
4a5359c, flow) passed, its least output +205.02 ps (the ratio against
clk_div_bs; the core outputs +282.02 ps as before). The slow corner's setup slack, +70.22 ps,
meets the project's +50 ps row by 20.22 ps. The flow runs on four threads (flow/run.tcl says why): 23.5
minutes of wall time and 3,828 s of processor time in F3, of which the detailed router took 13
minutes.

![The routed logic](plots/logic_layout.png)

## Matching

Under the specification's mismatch (15 mV of threshold an instance; the kit's offset is per
instance, so fins do not average it), single instances were the weak points. The ring's starving
and replica devices and the output buffer's first stages are now drawn as several parallel
instances (docs/failures/duty-single-instances.md), which brought the 6 GHz duty to 46.6 to 52.7 %
at three sigma.

The pump is drawn for matching too (docs/failures/pump-mismatch-spread.md, the second resizing).
A unit's source is four 1-fin instances over one 20 kohm x rfac resistor (some 60 to 100 mV of
degeneration at icode 7); the up source sixteen 16-fin instances over 1.625 kohm x rfac (about
98 mV at tt), mirrored from a diode of sixteen 4-fin instances at the same current per fin; the
bias's beta multiplier four copies of each device; its icode branches sixteen copies of one
degenerated 1-fin pmos, one always on and fifteen steered at their drains into vbn or to vss as a
thermometer, by a tree of 52 pass switches that decodes the four bits itself (each step of icode
adds one branch, so the law rises on every die: least step over the 30 seeds +0.33, +0.30 and
+0.34 LSB at tt, ss and ff, development runs of 2026-12-22, schematic; the binary groups before
it fell by up to 1.41 LSB at the 7 to 8 carry), and no switch sits on a bias node; and the start-up charges a node of its own from vbd
and stops injecting once the reference runs (no standing current, none injected under 45 mV of
offset on the reference's pair); an off nmos_slvt of 2 fins leaks that node to vss (2.75 nA at tt,
26.1 nA at ss, 0.27 nA at ff), so that the start-up is armed again whenever the reference stops,
whatever the node held. The model bench checks the start-up of the bias alone at every corner
(benches/model/bias_start.tcl): a 1 us and a 100 us supply ramp from 0 V and a dip to 0.3 V and
back, each ending within 1 % of the operating point's reference current with the injector under
1 nA; all at 100.000 %, the injector at 0.8 to 1.5 pA, some 40 s of processor time a corner
(development runs of 2026-12-22 11:24 to 11:27 UTC, schematic). The reference does not stop in
that dip (at 0.3 V it runs at 34 to 53 % of its current), so the dip passes without the pull-down too. The pump went from 118 to 303 transistors (259 before the thermometer), the loop deck from
428 to 613. In W12 the model bench's 30 seeds (one sigma, at the channel's icode) give one unit
7.7 % at tt, 6.2 % at ss and 8.7 % at ff (22.6 to 30.7 % before), the up source against sixteen
units 6.7, 5.2 and 8.2 % (47.0 to 70.3 %; 7.0, 5.5 and 8.3 % in W11 with the diode as four 16-fin
instances), the bias's mean unit current 38.2, 24.1 and 49.6 % (48.7 to 67.4 %). What is left of the bias is its own reference: its current sets every unit's, and
until W12 it also set the pfd's reset delay through vbd, so each die's Tup and lock point L0
followed it (W12's die table: Tup 303.9 to 774.0 ps at tt, L0 334.0 to 896.8 ps). The pfd's reset
delay and bb's replica are now two static chains of identical stages, sixteen and eighteen, that
take nothing from the bias (docs/failures/pfd-die-mismatch.md, sections 4 and 5): in W14's die
tables (every device of the bias, the units, the up source and the pfd drawn, 30 dies a corner,
every die measured) Tup spreads 551.0 to 580.7 ps at tt, 619.1 to 651.7 at ss and 533.8 to 562.5
at ff, L0 534.3 to 712.1, 644.8 to 809.9 and 499.7 to 729.8 ps (what is left is the up source
against the units, which no replica follows), and bb's decision point less L0 -37.9 to +167.5,
-33.4 to +136.4 and -50.0 to +190.3 ps, inside the reach of the trim's cold start (C3: the gear by
updates, 1048575 comparisons, the first-order dither below N = 21; docs/failures/logic-trim-lms.md,
its fix). Each die's own trim then lands within 1 % of exact on all 30 dies at every
corner (-0.76 to +0.86 % at tt, -0.55 to +0.86 % at ss, -0.91 to +0.50 % at ff), and every die
meets -35 dBc: frac_spur_die_dbc -41.01, -40.30 and -43.15 dBc (W12: -18.90, -25.95, -16.28 dBc;
20, 25 and 13 of 30 dies). With the icode branches as a thermometer, W18 (other draws: the 44
added transistors move every later draw) gives one unit 8.5, 6.9 and 9.4 %, the up source against
sixteen units 5.5, 4.5 and 5.9 %, the bias's mean unit current 37.7, 23.7 and 48.9 %; its die
tables L0 500.3 to 694.9, 621.5 to 783.1 and 455.3 to 704.6 ps, bb's decision point less L0 -1.3
to +213.4, -9.9 to +151.7 and -24.4 to +237.4 ps, every word within 1 % (-0.67 to +0.95 %, -0.46
to +0.75 %, -0.67 to +0.54 %), frac_spur_die_dbc -40.37, -41.28 and -44.08 dBc. Open: the up
source against sixteen units (pending `pump_matching`), the logic bench's dp_lo and dp_hi cases
(`trim_range`); the SDC's lock-point budget was made again from W18's die tables (`sdc_l0_spread`
left pending with W23). W23, with ok's pull-down one more draw: one unit 8.5, 6.8 and 9.4 %, the
up source against sixteen units 5.6, 4.6 and 6.0 %, the bias's mean unit current 37.6, 23.7 and
48.7 %; its die tables L0 506.6 to 692.3, 612.8 to 764.8 and 454.7 to 701.5 ps, bb's decision
point less L0 +10.7 to +180.3, -0.3 to +152.2 and -18.3 to +220.6 ps, the words -0.47 to +1.15 %,
-0.87 to +1.15 % and -0.67 to +0.75 % (one die at tt and one at ss +1.15 %: pending
`trim_range`), frac_spur_die_dbc -38.78, -38.19 and -41.82 dBc.

The icode law under mismatch is a line of the model bench (bench `model` only, at every corner;
benches/model/mismatch.tcl mismatch::law): the mean unit current of each of the 30 seeds at every
icode, the same dies as the unit spread (each seed's bias stepped through the codes in one
transient, in a Gray code's order so that one bit turns over at a time, then each seed's sixteen
units at its vbn of every code in one DC sweep), and the least and the largest step over the
seeds and codes in the seed's own mean step, (I15 - I0) / 15, with the steps that fall; also in
the parameters' notes ("icode_law"). On the thermometer: least step +0.33, +0.30 and +0.34 LSB at
tt, ss and ff, each seed 29's step from icode 14 to 15, none of 450 steps falling (model bench
runs of 2026-12-22 07:07, 07:31 and 07:18 UTC, schematic). On the binary-weighted branches
before it: -0.54, +0.10 and -1.43 LSB, each at seed 8's 7 to 8 carry, 3, 0 and 6 steps falling
(runs of 2026-12-22 06:21 to 06:48 UTC, schematic). Its two decks took 69.8, 83.2 and 73.6 s of
processor time at tt, ss and ff on the thermometer's 142-transistor bias, 2.2 times the unit
spread's deck in the same runs (31.6, 37.2 and 35.2 s; 25.0 s in the run at tt of 06:21 UTC),
most of it the time points of the code changes (docs/failures/model-law-code-steps.md).

## Wire-load sensitivity

**The sweep.** `make wireload [CORNER=tt|ss|ff] [JOBS=N] [SWEEP=build/wireload]` runs the wire-load sweep
(scripts/wireload.tcl): every bench that simulates transistors or fits the model to them (ring,
loop, duty, power, model, step), at every corner and every point of its rows, through `signoff
sim ... --at wire_c=0.3e-15`, up to JOBS at once, one folder a run; it prints a line as each run
ends, records every run (failed ones too) in `SWEEP/sweep.json` and exits 1 when one failed
(`RERUN_FAILED=1` runs those again, refused when the design changed since). `make wireload-report`
then writes docs/wireload.md from the last whole signoff run (`make signoff` or `make test`, whose
commit and times it records in build/signoff/deltatile.run) and the sweep. CI does not run the
sweep: it runs the 0.15 fF check, and the sweep's results are recorded in the report.

No analog block is drawn, so the layout's step is the wire load: every local net carries an
estimated 0.15 fF at every corner, and `make wireload` runs every transistor bench again with it
doubled (the full report, every row at every corner and point with its margin at both loads and
the design quantities behind the moves: [the wire-load report](wireload.md), made by
`scripts/wireload_report.tcl` from the whole signoff run of CI4 and the sweep W2 ([the record of
runs](runs.md#the-wire-load-sweeps-w1-and-w2)); both
are of commit d778707's design: since then the logic's crossings were registered, which moved
frac_spur by up to 0.26 dB at 0.15 fF and no other row, and later the DAC-gain trim was made an
LMS under a dither and the pfd's reset was repaired, which moved frac_spur, the lock rows and the
jitter; the sweep was not run again on either). Of 55
points of 18 rows, two that hold at 0.15 fF fail at 0.30 fF, and none loses more than half its
margin. The margins that moved most, as a share of the limit, are frac_spur at ss (29 points),
bw_low at ss (17), bw_high at ff (12) and lock_all at ss (12):

- **frac_spur at ss** (model): -36.46 dBc at 0.15 fF, -26.31 dBc at 0.30 fF (limit -35); tt and
  ff, unmet at both loads, moved the other way (tt -30.58 to -33.76, ff -27.06 to -30.95 dBc). Not
  the units: with the gain word exact the worst seed stays at -41 to -56 dBc; the trim's word, which
  follows where bb's decision point lies against the lock point, moved with the load
  (docs/failures/wireload-frac-spur.md; pending `wireload_frac_spur`, beside frac_spur's own row).
- **bw_low at ss and bw_high at ff** (model) moved the other way, away from their limits: 3.106 to
  3.607 MHz and 5.89 to 6.85 MHz. The least bandwidth is at the highest channel that a band takes,
  high on its tuning curve where the gain is least; with the load band 7's mid-window frequency at
  ss fell from 5.948 to 5.768 GHz, channel 20+1/64 went over to band 7, and band 6's highest channel
  is now 19+1/64, lower on its curve. At ff the channel of the greatest bandwidth moved the same
  way (12+63/64 in band 0 at 0.15 fF, 17 in band 2 at 0.30 fF).
- **lock_all at ss** (transistors): 17.91 ppm from a first phase error of 58.2 ps at 0.15 fF,
  20.29 ppm from 62.3 ps at 0.30 fF (limit 20): what is left after 40 periods of the bench's own
  start at the corner of least bandwidth, the slow tail of the filter's zero; the loop locks
  (docs/failures/wireload-lock-all-ss.md; pending `wireload_lock_all`, not fixed yet).

The ring slows by 0.4 % at the bottom of band 0 to 3 % at the top of band 7 (range_high at ss,
125 C: 7.580 to 7.349 GHz against 6.0; range_low and the bands' overlap gain), its mid-window gain
by 0.6 to 3 %; the pump's window does not move; the up pulse widens by 14 to 32 ps and the loop's
lock offset moves by 4 to 12 ps; the power rises from 0.677 to 0.700 mW (the divider and the
retimer by half, the ring by 2 %). Duty, the reference spur, peaking, settling, jitter and the
model's agreement move by at most 12 % of their margins (ref_spur at ff -41.51 to -40.77 dBc,
duty_low at ss 46.64 to 46.47 %).
