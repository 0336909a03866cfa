# Bandwidth outside 3 to 8 MHz at the hot and the slow-cold crossings of the operating range

**Symptom.** The model bench at the crossings of the supply's ends (0.665, 0.735 V) with the
temperature's (-40, 125 C), each process corner with its rfac and cfac (development runs of
2026-12-23 11:27 to 12:12 UTC on the cells of commit 5291ba0, model; the whole model bench, and
at ss -40 C and ff 0.735 V 125 C its crossing mode of commit 16e7304): bw_max_mhz 11.21 (ff, 0.665 V, 125 C), 9.96 (ff, 0.735 V, 125 C), 9.76 and 9.00 (tt,
0.665 and 0.735 V, 125 C) and 8.49 (ss, 0.735 V, 125 C) against at most 8; bw_min_mhz 2.75 (ss,
0.665 V, -40 C) against at least 3. The other crossings held (ss 0.735 V -40 C 3.15 to 5.48, tt
-40 C 3.35 to 6.16, ff 0.665 V -40 C 4.04 to 7.01 MHz), as do the corners' own points (W24);
the whole bench stopped at ss and -40 C in its icode law (seed 2 at icode 12 not settled).

**Cause.** The bias's reference is a beta multiplier in weak inversion, nmos_lvt 1 fin against
8 fins over R1: Iref = n (kT/q) ln 8 / (4 R1), 0.363 / 0.464 / 0.628 uA an instance at -40 / 25 /
125 C (tt), so the pump's current and the loop's gain Icp R1 Kv / N rise some 1.7 times over the
range at every process corner, while a band's gain over the channels that pick it moves little.
The per-band codes were chosen at the corners' own points alone.

**Attempt 1 (commits 16e7304, 924b696, ad39bb2; reverted).** The reference's devices of two
threshold flavours: nmos_rvt diodes (1 fin) against nmos_slvt (2 fins) over 84 kohm x rfac, a
work-function difference that neither the temperature nor the kit's process corners move, plus a
small PTAT part (0.446 / 0.464 / 0.494 uA; the unit current +17 % over the range at tt), and the
code table 5 5 5 5 5 5 5 4 (a scan of the model over the fifteen points). The model bench at the
ten crossings other than the corners' own points (development runs of 2026-12-23 12:45 to 13:35
UTC on commit 924b696, model): 3.55 to 6.88 MHz, peaking at most 0.63 dB. But the loop bench at ss
(the same runs, transistors) read lock_ppm 20.24 ppm (limit 20; W24 17.97), ref_spur -47.56 dBc;
and each crossing of the model bench, with only what its rows need (window, codes, ring, charge,
filter), took 771 to 1054 s of processor time on a loaded machine: twelve more runs would take a
whole CI run, W24's 1:54 and 47,014 s, well past its 120 minutes.

**Attempt 2 (commit 71eedd9).** The same two flavours over 92 kohm x rfac (0.406 / 0.422 / 0.449
uA), the table from its generator over the fifteen points, 5 6 6 5 5 5 6 5, chosen with a scan of
the model over nine candidate references so that channel 16+1/8's band at ss (band 6) draws more
unit current than before (attempt 1 left it 5 % short). The crossing's bench runs no charge deck
(the DC law of the codes unscaled; the charge deck's scale, 1.007 to 1.021 at the corners' own
points, left out), 186 to 326 s of processor time a crossing. Development runs of 2026-12-23 18:47
UTC on the tree of 71eedd9 (model): the twelve crossings 3.77 to 7.39 MHz, peaking at most 0.69 dB;
the corners' own points 4.30 to 6.99, 4.10 to 7.44, 3.98 to 5.46 MHz; the loop bench at ss
(transistors, 18:48 UTC) lock_ppm 17.59 (W24 18.05), ref_spur -47.10 dBc, phase0_ps 51.96.

**State.** Attempt 2 stands with the rows bw_low_range, bw_high_range and peaking_range; W26 gave the same figures, SIGNOFF PASS.
