# Port notes: from the 0.18 um PFD/DAC prototype to deltatile

deltatile uses the PFD/DAC technique of S. E. Meninger, *Low Phase Noise, High Bandwidth Frequency
Synthesis Techniques* (PhD thesis, MIT, 2005). Its chapters 6 and 7 describe and measure a
prototype in a 0.18 um CMOS process. This page sets out what changed between that prototype and
deltatile in seven topics, and why. Thesis locations are given as "section", "Table" and "Figure"
numbers of that thesis. Its figures are context only and none of them is a limit of deltatile. They come from the
prototype's silicon measurements, its design tables and a data sheet. deltatile's figures are pre-layout simulation on ASAP7.

**Where deltatile's figures come from.** "CI4" is `.ci/run` on a clean clone of commit d778707,
2026-12-19 (signoff run 18:23:26 to 19:51:24 UTC). It printed every figure in the README's results
table, and the 0.15 fF columns of docs/wireload.md come from the same run. "Transistors" means
the schematic netlists with 0.15 fF on every local net. "Model" means the phase-domain model, with
its parameters fitted in the same bench run. Nothing is drawn yet, so no area is measured for any
block.

## 1. The oscillator

| | Prototype (thesis) | deltatile |
|---|---|---|
| Type | A discrete VCO module kept off the chip (section 7.1, Figure 7-1; a ZComm part, section 6.6). The thesis does not give its topology | A three-stage current-starved LVT inverter ring with SLVT control devices at 40 nm, starved on both sides, plus a 3-bit binary bank of 15 fF x 2^k per node (spice/vco.sp, xschem/cells/vco_stage.sch, band_bank.sch) |
| Range | 3.6 GHz nominal (Table 7.1). The synthesizer needed only 3.56 to 3.66 GHz (section 6.1.1). The thesis gives no tuning range for the module | Band 0 at the bottom of the window: at most 2.485 GHz (ff, -40 C). Band 7 at the top: at least 7.580 GHz (ss, 125 C). Least overlap between adjacent bands: 41.50 % (ss, 125 C). All from CI4's ring bench (transistors) |
| Gain | 210 MHz/V, from the module's data sheet (Table 5.1) | Mid-window gain 6.309 (band 3) to 11.64 GHz/V (band 6) at tt, 6.315 to 11.78 GHz/V at ss (bands 5 to 7) and 6.784 to 10.96 GHz/V at ff (bands 0 to 4). The other bands were not measured at mid-window. CI4 model bench, docs/wireload.md |
| Noise | -154 dBc/Hz at 20 MHz, from the data sheet (Table 5.2) | White phase noise of the free-running ring: -87.7 dBc/Hz at 1 MHz (docs/noise.md, stand-alone run1, 2026-12-19 08:21 UTC, commit c3ebc09). Ring share of the jitter estimate: 1.77 ps, plus 1.15 ps from its replica, out of 3.45 ps (model bench run of 2026-12-19 08:21 UTC, commit c3ebc09, docs/noise.md). CI4's jitter row: 3.55 ps at tt, an estimate |

**Why.**
- The thesis itself says that ring oscillators have poorer phase noise than LC oscillators
  (section 1.2). A ring has no resonator, so its devices' thermal and flicker noise go straight
  into its phase.
- deltatile accepts that noise for three reasons:
  - An inductor's area is large for a block that is repeated in every compute tile.
  - The loop's 5 MHz bandwidth high-pass filters the ring's noise.
  - Because the PFD/DAC cancels the quantization noise, that noise does not limit the
    bandwidth.
- Flicker noise from the starving devices sets the ring's close-in noise. Those devices are
  therefore at twice the minimum length, and they starve the ring only lightly. Each band spans
  about 1.7 to 1 in frequency, and the bank supplies the rest of the range (vco_stage.sch).
- The ring also spans a 2:1 channel range over every corner and temperature, which a single
  narrow-range oscillator like the prototype's module does not need to do.
- The ring's power is 0.534 mW out of deltatile's 0.677 mW (tt, channel 24, CI4 power bench).

## 2. The loop filter

| | Prototype (thesis) | deltatile |
|---|---|---|
| Topology | An active lead-lag filter around a two-stage op-amp (section 6.4, Table 6.1: 5 mW at 1.8 V), followed by a unity-gain inverting buffer with a pole at 2.5 MHz (sections 6.5 and 6.6), with a sample-and-hold (section 6.7). The filter is off the chip (section 7.1) | A passive RC filter on the chip. R1 1 kohm in series with C1 300 pF, in parallel with C2 10.4 pF. Then a third pole, R2 1 kohm with C3 1.6 pF, at 100 MHz. A fast-lock branch, R5 800 ohm through a transmission gate, sits across R1. All values scale with rfac and cfac (xschem/cells/lpf.sch, design values) |
| Values | R1 222 ohm, C1 265 pF, C2 6.42 nF, Rp 180 ohm, Cp 350 pF. Zero at 111 kHz, pole at 2.81 MHz (Table 7.1) | See above. Total capacitance is about 0.31 nF |
| Bandwidth | 1 MHz (Table 7.1). Settles to 1000 ppm in 6 us, limited by the filter's pole-zero doublet (section 7.3.3) | 3.716 MHz (ss) to 6.651 MHz (ss) over the channels at the three corners, with peaking of at most 1.53 dB (ff). The 5 % hop from 16+1/8 settles in 868 to 880 ns with fast lock, and in 824 to 1656 ns without it; over every 5 % hop within one band 10 of 155 hops at tt, none of 85 at ss and 32 of 229 at ff take longer than 1 us, toward the bands' ends. All W30, model |

**Why.**
- The thesis recommends bringing the VCO and the loop filter on the chip to cut coupling through
  bondwires (section 7.3.5). deltatile does so, and leaves out the op-amp, whose noise the
  prototype had to filter with its buffer's pole (section 6.6).
- The filter's total capacitance is Icp Kvco sqrt(1 + b) / (N w_c^2) (model/loop_design.py).
  Five times the bandwidth divides it by 25. The pump's tens of microamps, against the
  prototype's 6.6 mA, more than offset the ring's larger gain. Together they leave a filter small
  enough to sit on the chip.
- There is no op-amp, so the pump's output moves with vctrl. The pump window (section 6) bounds
  that movement.
- deltatile has no sample-and-hold. Instead, the third pole filters the dip that each comparison
  leaves on cp before it reaches the ring. The reference spur is -41.51 dBc at worst (ff, CI4 loop
  bench, transistors). The prototype measured -74 dBc with its sample-and-hold (section 7.3.5).
- Like the prototype, the filter has a zero well below the crossover, R1 C1 = 300 ns (lpf.sch),
  and a 5 % hop pays its phase error back along it. For 185 reference cycles after a hop the
  fast-lock mode (rtl/fast_lock.sv) runs the pump at icode 15 and puts R5 across R1 (R1 to about
  half); C1 is as small as the bandwidth and peaking rows let it be with the codes at 5, so that
  the mode's current moves it quickly. Toward a band's ends, where the ring's gain falls, hops
  still take longer than 1 us (docs/failures/settle-hop-band-ends.md).

## 3. The reference rate and the bandwidth's ratio to it

| | Prototype (thesis) | deltatile |
|---|---|---|
| Reference | 50 MHz, divided down on the chip from a 100 MHz crystal (Table 7.1, sections 6.1 and 7.2.1) | 250 MHz (specification, section 1). The loop bench drives it from a source with 20 ps edges behind 200 ohm ([How deltatile works](design.md), "The loop bench") |
| Bandwidth and ratio | 1 MHz, which is fref/50 (Table 7.1) | 5 MHz nominal, also fref/50 (specification). W30 gives 3.444 to 6.651 MHz over the corners and the twelve crossings, about fref/73 to fref/38 (model) |
| Divide ratio | N = 71.2 to 73.2 (section 6.1.1) | Integer parts 12 to 24, ratios 8 to 31 (spice/mmd.sp) |

**Why.**
- The ratio is kept and the reference rate goes up. The PFD samples once a reference period, and
  its hold adds a phase lag of about w_c Tref / 2 at the crossover. That lag depends only on the
  ratio of the crossover to fref.
- At fref/50 the crossover lies near fref/75 (model/loop_design.py, which prints the lag and takes
  it off the phase margin). The lag is then about pi/75 rad (2.4 degrees), so the continuous-time
  design still holds.
- The model gives the sampled loop's own transfers (model/pll.py).
- A five-times-faster reference gives five times the bandwidth, which the
  specification's 1 us settling needs. It also cuts N by a factor of three or more, and the detector's in-band noise is
  multiplied by N squared (section 5.2.3).
- The prototype's low-frequency noise was set by about 3 ps of reference jitter (sections 7.2.1
  to 7.2.3). deltatile's reference noise was not measured: the jitter estimate takes a stated
  crystal-class profile as an assumption (docs/noise.md).

## 4. Banding

| | Prototype (thesis) | deltatile |
|---|---|---|
| Tuning | One band. The module's control voltage came from the op-amp through the inverting buffer, whose 3.3 V device takes the module's higher tuning voltages (section 6.5). The 1.8 GHz and 900 MHz outputs came from a band-select divider after the VCO (section 6.8.2). The pump current was fixed at 6.6 mA (Table 7.1). A board-level trim on the up current (section 7.2.2) was used for noise | Eight bands (band[2:0]). A band search counts divider edges for 256 reference cycles a band and takes the band nearest the channel. A full search takes 2304 cycles, 9.2 us, and the search fails if no band comes within 25 % (rtl/band_search.sv) |
| Pump per band | None | icode 5 5 5 5 5 5 5 4 for bands 0 to 7 (rtl/icode_table.svh, made by model/icode_table.py from the model's parameters at the fifteen points of the operating range: the three corners and the other crossings of 0.665 and 0.735 V with -40 and 125 C). The unit current is I0 (icode + 1), with I0 about 0.45 uA at tt (W30's model bench), from a reference of two threshold flavours that moves +11 % from -40 to 125 C (xschem/cells/bias.sch) |
| Result | Not applicable | Bandwidth 3.716 to 6.651 MHz over every channel at the three corners (tt; ss at 0.665 V, 125 C; ff at 0.735 V, -40 C) and 3.444 to 6.614 MHz at the twelve crossings of the supply's and the temperature's ends, peaking at most 1.55 dB (W30, model) |

**Why.**
- Over 3.56 to 3.66 GHz one gain serves. A ring that spans 3 to 6 GHz at every corner needs bands,
  and within each band its gain still changes about twofold between band 3 and band 6 at tt
  (section 1).
- The loop gain goes as Icp Kvco / N. The per-band code scales the pump current against each
  band's gain, which keeps the bandwidth near 5 MHz with one filter.
- The band search runs with vctrl held at mid-window (hold = 1), so every band is judged at the
  same control voltage.

## 5. The DAC's resolution

| | Prototype (thesis) | deltatile |
|---|---|---|
| Resolution | 7 bits (Table 7.3): 128 unit elements of 50 uA, each with 5 kohm of degeneration (section 6.3). 6.6 mA full scale (Table 7.1) | 16 unit elements, 4 bits. The sub-unit residue goes to a first-order error-feedback modulator, so there are 17 levels (rtl/residue_mod.sv). Each unit is one nmos_lvt of 80 nm and 2 fins (xschem/cells/dac_unit.sch). Iu is 3.468 uA at icode 6, and the up source 55.22 uA (docs/noise.md, run1) |
| Gain and mismatch | The behavioural model assumed 5 % unit sigma (section 5.3.2) | DAC gain 1.040 (tt), 1.068 (ss) and 1.081 (ff). Model bench charge deck, 2026-12-19, 06:28 to 06:52 UTC, commits 658cfd9 to 48bb0d5 (spice/pfddac.sp). Unit spread 22.6 to 30.7 % one sigma, from 30 seeds at 15 mV per instance, runs of 13:42 UTC ([How deltatile works](design.md), "Matching") |
| Suppression | 29 dB measured against a second-order sigma-delta synthesizer (section 7.3.4, Table 7.3). With 4 bits and 16 units, the thesis estimates 24 dB (section 7.3.6) | qn_suppression 35.73 dB at worst (ff). This compares the same loop with the DAC share held at zero (CI4, model, stretch row). The two definitions differ, so the figures do not compare directly |

**Why.**
- The thesis itself proposes fewer bits for power (section 7.3.6). Its power goes into driving
  the units within one VCO period, and its data-weighted averaging grows as 2^B.
- The loop needs a full-scale pump of only tens of microamps (section 2). With 16 units, each unit is a
  few microamps, which keeps its current source in weak inversion, where it has headroom
  (section 6).
- A step of k is about 1 fC (bias.sch puts 0.06 fC at 6 % of a step). That is large against the
  switches' fixed charge of 1.8 to 2.4 fC per comparison (pfddac.sp). Eight times as many units
  would make each step an eighth of that and each unit's current eight times smaller.
- The first-order modulator shapes the residue's quantization to high frequency, where the loop
  filters it. Its share of the jitter estimate is 0.18 ps (the model bench run of 08:21 UTC, docs/noise.md).
- Each unit is a single instance, and the kit's offset is per instance, so the unit's spread does
  not average over its fins. Dynamic matching (section 7) turns that spread into shaped noise too.
  Under it, the units' spread hardly moves the fractional spur ([How deltatile works](design.md), "frac_spur and the die table").

## 6. The supply

| | Prototype (thesis) | deltatile |
|---|---|---|
| Supply | 1.8 V for the analog core and the buffers, 1.5 V for the digital core, and a 3.3 V digital pin (Table A.1). Core power 110 mW at 1.8 V, digital 5.4 mW at 1.5 V, I/O buffers 37 mW (Table 7.3) | 0.7 V +-5 %, with corners at 0.665, 0.700 and 0.735 V (specification, sections 1 and 3). Power 0.677 mW (tt, channel 24, CI4, transistors) |
| Pump headroom | The degeneration gives up 250 mV (section 6.3). The down sources are cascoded and the up sources are not (section 6.3). The pump node swings 374 mV below Vcm on Ca (section 6.7) | Control window, where the up and down currents stay within 10 % of their mid-window value (the bias at icode 7): vc_lo to vc_hi = 0.1404 to 0.5637 V (tt), 0.1638 to 0.5005 V (ss), 0.1261 to 0.6152 V (ff). The up pulse is 564.9, 633.4 and 547.8 ps (tt, ss, ff). Both from W26's model bench (model/params_*.json hold the same numbers) |

**Why.**
- At 0.7 V there is no room for degeneration or a cascode on the up side. The unit source and the
  up source sit near weak inversion and stay within 10 % down to about 0.15 V across them
  (dac_unit.sch, up_src.sch). The unit's upper switches act as a cascode only above about 0.35 V.
- So the pump, not the ring, sets the control window: about 0.34 to 0.49 V wide over the corners.
  The ring must tune inside it, which is why the ring is only lightly starved and takes its range
  from the band bank (section 1).
- Weak-inversion sources turn the 15 mV offset into large current spreads (section 5). That
  spread moves the lock offset and the bandwidth from die to die, and it stays pending as
  `pump_matching` ([How deltatile works](design.md), "Matching").

## 7. The modulator

| | Prototype (thesis) | deltatile |
|---|---|---|
| Structure | A first-order accumulator drives the divider, and a first-order sigma-delta on the residue's low bits drives the DAC (section 4.2.1, Table 7.2). This is a 1-1 MASH. It runs in an FPGA off the chip (section 7.1), with a 20-bit input (section 7.3.5) | A first-order 16-bit accumulator, with a step of 250 MHz / 2^16 = 3.8 kHz (rtl/frac_acc.sv). Then a first-order error-feedback quantizer of the scaled residue to 0..16 units (rtl/residue_mod.sv). Both are on the chip in SystemVerilog at the reference rate |
| Mismatch handling | Data-weighted averaging with a thermometer decoder (sections 4.2.3 and 7.3.6). Phase swapping under a 23-bit LFSR for timing mismatch (section 6.2). The timing mismatch that the swapping turns into white noise was extracted as 10.9 ps (section 7.3.2). The sample-and-hold takes the reference spur from -55 to -74 dBc (section 7.3.5, Figure 7-18). A shape-correction table is studied in behavioural simulation (section 5.3.5); chapters 6 and 7 describe none in the prototype. Chapters 6 and 7 describe no DAC-gain trim; the gain match comes from the charge box being one VCO period (section 8.1) | Data-weighted averaging (rtl/dyn_match.sv, with a register bit to turn it off). No phase swapping: every unit is timed by two global lines, made by equal gates with equal loads (pfd.sch, dac_unit.sch). A 16-entry shape-mismatch table (rtl/shape_lut.sv) resets to zero. No calibration writes it (the logic bench's case lut only checks that an entry adds to q), and the model holds it at zero, so its effect on a spur was not measured. A DAC-gain trim (rtl/dac_trim.sv) sets a 10-bit gain word, in 0.2 % steps: a sign-error LMS that correlates bb with the past residues under a xorshift32 dither on the accumulator, at the channel's own fraction, a cold start before lock and tracking in lock |
| Spurs | Largest in-band spur: -45 dBc (Table 7.3) | frac_spur (model, after the trim's cold start, the worst of 30 seeds) -36.87 dBc (ss), -41.77 dBc (tt) and -44.24 dBc (ff) in W7 (the whole signoff run on a clean clone of commit a2d54d8, 2026-12-20): met at every corner against the specification's -35 dBc. Under a whole die's mismatch (the model bench's die table) the worst measured die gave -27.50 to -36.05 dBc then (the row bb_spread, in signoff/pending until W14); since W14 every die meets -35 dBc after its own trim (W24, the results table's run: the worst die -40.37 dBc, at tt; W23: -38.78 dBc, at tt). The logic bench had 0 failed checks in 17 cases, 3 checks of 2 cases listed misses (W7) |

**Why.**
- Both designs are first order on both paths, a 1-1 structure (section 4.2.1). A second-order
  option is left for later (specification).
- deltatile's DAC has its own gain error: the charge deck measured 4 to 8 % over-cancellation.
  That error comes from the switches' charge and from a cancellation pulse about 25 ps narrower
  than a VCO period (spice/pfddac.sp). It does not follow the VCO period, so the gain is trimmed
  rather than assumed.
- The trim's zero is the exact gain wherever bb decides, as long as bb's decision point lies
  where the comparisons' timings reach (docs/failures/model-frac-spur.md, its fourth attempt).
  Its dither makes the divider's ratio run from N - 4 to N + 5 (N - 2 to N + 3 below N = 21,
  where it runs in the cold start only), where the specification's divider description counts the accumulator's 0 or +1 on
  the integer part: the divider covers 8 to 31 either way (the integer parts 12 to 24 less 4 and
  plus 5), and the SDC's ratio budget counts the shortest cycle (flow/deltatile_ctrl.sdc).
  Under a whole die's mismatch the decision point left that reach on some dies until W14 (the
  row bb_spread, in signoff/pending until then); W18's die tables put it -24.4 to +237.4 ps after
  the lock point, inside the reach of the cold start on every die.
- deltatile does not swap phases. In the prototype, swapping raised the low-frequency noise by
  2 dB (section 7.3.4). In deltatile the timing match rests on the design of dn0 and dn1 instead:
  two equal gates with equal loads. Their skew under mismatch was not measured.
