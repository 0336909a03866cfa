# dev: the behavioural development loop

`loop_behavioural.sp` is a **development deck, not a sign-off bench and not the IP**. It closes
the deltatile loop around behavioural stand-ins (ideal and B sources, XSPICE bridges and a
digital buffer, a Verilog model in one d_cosim) to check the loop dynamics and the alignment of
the PFD/DAC split k with the divider edges before the transistor blocks exist. The loop filter
is the real `lpf` cell (its schematic netlist, kit transistors in the preset switch, hold = 0).

| File | What |
|---|---|
| loop_behavioural.sp | The deck: VCO phase integrator (Kvco 5 GHz/V, 4.0 GHz at 0.35 V), 16-unit pump of 4 uA units as B-source currents, lpf cell, 20 fF ring gate load |
| behavioural.v | Divider (ratio latched four VCO cycles into its cycle), retimer (phi0, phi1), offset tri-state PFD (dn0/dn1 from phi0/phi1 to the reference edge, up for 500 ps after it) |
| standin_acc.v | STAND-IN for the accumulator and thermometer k of the logic: update on the rising edge of phi0, k on the falling edge of the reference; SPLIT = 1 aligned, 0 k held at 0, 2 k one comparison late |
| run.tcl | Netlists, compiles, runs one case and prints its figures (definitions at its top) |

Run: `tclsh dev/run.tcl split|k0|late [RUNDIR] [tt|ss|ff]` (default run folder build/dev/CASE).
One ngspice thread, fixed start (no random source); about 2.5 minutes for 1.5 us.

The project's RTL (rtl/frac_acc.sv, rtl/residue_mod.sv, rtl/loop_cosim.sv) now exists; this deck
still uses the stand-in. The next step is a second d_cosim instance of loop_cosim (inputs
clk_ref, clk_div = phi0, rst_n; outputs ratio and k), with behavioural.v taking ratio and k as
inputs in place of standin_acc.

## What it showed (tt header, channel 16 + 1/8, 1.5 us, start 47 ps from lock)

Runs `split` and `k0`, as the deck and scripts stand in this folder:

| Figure | split (k from the residue) | k0 (k held at 0) |
|---|---|---|
| phase0_ps (first error against the settled one) | 47.3 | 47.4 |
| lock_ppm (last 64 reference periods, VCO edges) | -0.80 | +1.00 |
| divider_glitches | 0 | 0 |
| vctrl ripple at 31.25 MHz (fref/8) | 3.4 uV | 757 uV |
| as FM spur through Kvco | -71.2 dBc | -24.4 dBc |
| vctrl ripple at 250 MHz | 965 uV | 956 uV |
| reference spur through Kvco | -40.3 dBc | -40.4 dBc |
| frequency within 100 ppm (8-period mean) | 125 ns | 157 ns |

- The split cancels the fractional ripple: 47 dB less at 31.25 MHz than with k held at 0.
  What remains is the shape mismatch of the charge box (section 4.2.5 of Meninger's thesis).
- The PFD timing error falls from 47 ps to -6 ps within about 100 ns, then comes back on the
  slow tail of the filter zero (0.68 MHz): within 5 ps of its settled value after 417 ns,
  within 2 ps after 973 ns (both read from the split run's waveform; run.tcl at that time used a
  1 ps band and printed 1453 ns: a band no wider than the ~1 ps resolution of the edges). That tail is
  the price of the 68 degree margin chosen for peaking (model/loop_design.py); the phase-domain
  model should weigh it against the specification's settling row.
- The reference spur estimate, -40 dBc with C2 = 8 pF, is 5 dB inside the specification's
  -35 dBc; it scales with Icp x Kvco / C2, which icode holds constant over the bands.

Not run yet: case `late` (k one comparison late, which should bring the fractional ripple back),
the ss and ff headers, and the other channels.
