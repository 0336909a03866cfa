# Model: a 5 % step settles to 100 ppm in 1.5 to 3.4 us, over the specification's 1 us

**What broke.** The model bench's settle_ns (a channel step from 16+1/8 to 5 % above it, band
search off, until the output frequency, averaged over 16 reference periods, stays within 100 ppm)
printed 1584 ns at tt, 1952 ns at ss and 1068 ns at ff with the filter of 965 ohm, 400 pF and
10.4 pF (model bench runs of 2026-12-19, 06:28 to 07:10 UTC); with the filter's C1 at 800 pF and
the third pole (R2 1 kohm, C3 1.6 pF) the model gives 2584, 3404 and 1948 ns on the same
parameters, and CI's signoff run of 09:31 UTC (commit 9facea8) 2580, 3404 and 1940 ns.

**Cause.** The pump slews C1 for about 200 ns (25 mV of control voltage at about 47 uA), the
phase error at the detector reaches 1.7 to 1.8 ns, and the loop pays it back along its slow mode,
the filter's zero (R1 C1 = 772 ns at tt with 800 pF, x 1.44 at ss where R and C are both 1.2
times): the frequency error falls below 100 ppm only when the phase error has fallen to about
100 ppm x R1 C1 (77 ps at tt). With C1 = 800 pF the loop is far overdamped (natural frequency
about 0.9 MHz, damping about 2.2 at tt), so its slow closed-loop pole sits near the zero. The
charge that C1 needs comes only through the phase error: its integral over the hop is C1 dV T /
Icp whatever the path, so only more pump current makes it smaller.

**Tried.**

1. The filter (model/filter_scan.py and the same scan over loop designs of 52 to 65 deg and 4.5
   to 6 MHz, the per-band codes chosen anew for each). A faster zero brings tt under 1 us (916
   ohm, 214 pF, 14.2 pF: 804 ns at tt) but not ss (1188 ns), and the phase margin it costs puts
   the peaking over 2 dB at tt's low-gain channels before ss settles within 1 us (62 deg at 5.5
   MHz: tt 1.94 dB, ss 1016 ns; 55 deg at 5 MHz: ss 988 ns, tt 2.36 dB): with one filter for
   every band and a bandwidth that moves by a factor of two within a band, no design in the scan
   met peaking and settle at tt and ss together. More pump current alone hardly helps (icode 5 to
   9 at tt, the 400 pF filter: 1584 to 1412 ns).

The candidates below were run in the model (model/pll.py) on model/params_tt.json, params_ss.json
and params_ff.json (the model bench runs of 06:28 to 07:10 UTC) with the lpf cell's filter of
today put in (R1 965 ohm, C1 800 pF, C2 10.4 pF, R2 1 kohm, C3 1.6 pF, times each corner's rfac
and cfac), between 11:33 and 11:46 UTC on 2026-12-19; figures are settle_ns at tt / ss / ff,
without any of them 2584 / 3404 / 1948 ns. "Gain x0.8 and x1.2": the same with every pump
current scaled, a check of the margin against a loop gain that is not the parameters'.

2. A glide of the channel word (the ratio ramped from the old channel to the new over G reference
   cycles, linear, smoothstep or fifth-order; a scratch variant of pll.simulate, not kept): no
   better, because the integral of the phase error is fixed by the charge C1 needs. G = 50: 2608
   / 3376 / 2068 ns (linear); G = 100: 2776 / 3528 / 2128; G = 250: 3140 / 3804 / 2504.
3. Gear shifting with the damping kept (the pump at icode 15, about 2.2 times band 4's code 6 at
   tt, 2.9 times at ss, 2.0 at ff; R1 divided by about the square root of that, R1 / 2): the
   switch back leaves a phase error that the slow zero pays back. 100 cycles: 2148 / 2896 / 1480
   ns; 250 cycles: 1508 / 2260 / 1064 ns.
4. The same with the proportional path's gain kept across the switch (R1 divided by the current's
   ratio, a hitless switch back): the fast mode is itself overdamped (damping about 1.5) and its
   own zero too slow: best 1076 / 1316 / 1064 ns (250 cycles).
5. R1 divided by about four while the current is at icode 15 (the fast mode's zero four times
   faster, its damping about 0.8), one switch back of both after N cycles (a scan of N from 80 to
   240 and of the ratio from 3 to 6; the two switched at different cycles, R1 from 40 cycles
   before to 80 after the current, was no better). With the switch as drawn (R5 230 ohm and the
   gate: R1 238.7 / 304.5 / 184.2 ohm on, measured on the cell by benches/model/fastlock.tcl at
   0.375 V, 11:38 UTC): 150 cycles 696 / 1356 / 852 ns, worst over gain x0.8 and x1.2 1508 ns;
   170 cycles 828 / 1072 / 868, worst 1188; 180 cycles 876 / 980 / 888, worst 980; 185 cycles
   896 / 860 / 900, worst 988; 190 cycles 916 / 872 / 916, worst 1196; 200 cycles 948 / 908 / 932,
   worst 1316 (`python3 model/fast_scan.py model/params_tt.json model/params_ss.json
   model/params_ff.json --r1f 238.66 304.51 184.20`). Below about 180 cycles ss has not settled
   when the mode ends; above about 190 the mode's own ringing at the low gain sets the figure.

**Fix.** Candidate 5, built: the fast-lock mode of a channel hop (rtl/fast_lock.sv; the lpf cell's
switched branch, xschem/cells/lpf.sch; CTRL.FAST_EN and the FAST register, rtl/regs.sv, reset to
185 cycles at icode 15). A write to CHAN_N or CHAN_F arms it; from the loop's next release it
drives the pump at icode 15 and closes the switch for 185 reference cycles (740 ns), then both
come back together. The model's settle figure (model/figures.py) is the model's response to the
hop with this mode (pll.FastLock, its count and code read from rtl/regs.sv's reset values, R1 with
the switch on from the model bench's measurement of the cell); settle_nofast_ns prints the same
hop with the mode off. The mode acts only on a hop: the bandwidth, peaking, jitter and spur rows,
measured in lock, and the loop bench (no channel write, fast = 0 throughout) see the filter and
codes as before, the switch off.

**What stays.** The margin is 10 to 14 % in the model at every corner (the runs below) and less
against a loop gain 20 % below the parameters' (976 to 988 ns worst); the mode cannot do much better, because the pump
can only be raised to icode 15 (2.0 to 2.9 times the bands' codes) and the switch back leaves the
slow zero a small phase error to pay back. A wider margin would need more current for the mode
than the sixteen units give at icode 15, or a smaller C1 (which the loop bench's lock tail needs,
docs/failures/loop-slow-tail.md). The logic bench's loop model switches R1 with fast only when
its parameters carry r1f_ohm; the committed model/params_tt.json predates the switch, so its hop
cases run the fast code with R1 unswitched (the logic's sequence is what they check).

## Model bench runs with the fast-lock mode

Each `signoff sim signoff/deltatile.toml model --corner C` (model: the phase-domain model, its
parameters measured in the same run on the schematic netlists), 2026-12-19:

| Corner | Run (UTC, commit) | R1 with the switch on | settle_ns | settle_nofast_ns | bw_min / bw_max (MHz) | peaking_db | jitter_ps |
|---|---|---|---|---|---|---|---|
| tt | 11:40 to 11:59, 3866937 | 238.66 ohm (of 965) | 892 | 2580 | 3.94 / 7.79 | 0.50 | 3.4504 |
| ss | 11:41 to 11:52, 3866937 | 302.31 ohm (of 1158) | 860 | 3404 | 3.15 / 7.71 | 0.45 | (tt only) |
| ff | 11:53 to 12:05, 334c513 | 184.64 ohm (of 772) | 900 | 1940 | 3.71 / 5.95 | 0.71 | (tt only) |

(334c513 differs from 3866937 in tests and the logic bench only, as far as this bench reads.)
On those three runs' parameters, `python3 model/fast_scan.py` with their R1 values gives the same
count as the best: 185 cycles worst 976 ns over the pump current x0.8 and x1.2 (180: 976; 175:
1072; 190: 1188). At tt, other hops than the row's, each 5 % up and down within its band (the
same run's parameters, model/pll.py settle_time with the mode): from 14+1/4 868 and 860 ns, from
16+1/8 892 and 812, from 18+1/2 884 and 872, from 20 908 and 812, from 22+3/4 892 and 880 ns
(without the mode 2388 to 2692 ns).

In lock the switch is off (fast = 0: the loop deck drives it from the logic, which sees no channel
write): the loop bench on transistors with the cell as drawn, `signoff sim signoff/deltatile.toml
loop --corner C --at frac=16.125`, 539 transistors (527 before: the gate, its inverter and fast's
driver), 407 ns: tt 11:59 to 12:27 UTC (commit 83efc94) lock_ppm 16.05, ref_spur -46.26 dBc,
frac_sideband -52.49 dBc from a 60.6 ps start; ss 12:07 to 12:34 UTC (commit 83efc94) 2.99 ppm,
-49.29 dBc, -56.55 dBc from 56.0 ps (CI's run of 09:31 UTC: tt 15.9 ppm and -46.2 dBc, ss 3.0 ppm
and -49.3 dBc). ff was not run (its loop transient's stop at 28.3 ns is open, whatever the cell).

