# Power bench: the loop preset stopped at channel 24

**What broke.** `signoff sim signoff/deltatile.toml power --corner tt --at frac=24.0` (2026-12-19,
07:30 UTC on commit d1a19ab, again at 07:55 UTC with benches/lib/loopdeck.tcl as in 04d993d, at
08:06 UTC as in 1cce423, in CI's signoff run of 09:31 UTC on commit 9facea8, and at 11:30 UTC on
commit faf3931) failed in loopdeck::preset: "the lock probe's first divider edge (3.035e-09 s) is
far from the ring deck's (4.353e-09 s)". The presets before it ran: band 6, vctrl 0.3811 V for 6.0
GHz at tt. The probe's first edge came 1.318 ns (eight VCO periods) before the ring deck's, and from
then on both divided by 24 (the probe's edges 4.0015 ns apart).

**Cause.** The divider's start from uic, not the logic's reset ratio (rtl/ctrl_cosim.sv compiled
with N = 24 holds ratio at 24 in reset and after it, checked in Icarus and, in a deck of the logic
and the bridges alone, at the bridges' outputs from 20.6 ps on). The mmd's last cell (mmd_last)
takes ratio3 on a transmission gate that is open while its state a is high, onto the node pl that
decides the swallow. From uic with every node at 0 V, a sat near 0.3 V for some 50 ps (the cell's
flops half on, as the divider's clocks start) and the gate was half open:

- in the preset's ring deck the ratio bits come from drvi drivers tied to the rails, ratio3 was at
  vdd within 5 ps, and pl charged to 0.52 V by 21 ps and held 0.67 V;
- in the lock probe (the loop deck) the bits come from the co-simulated logic through the dac_bridge
  and drvi drivers; d_cosim starts its outputs at 0 and gives its first values at its delay (20 ps),
  so every ratio bit is 0 until 23 ps; by then a was falling, the gate closed with pl at 0.1 V, and
  the first cycle took no swallow: 16 VCO periods where the ring deck's took 24.

Measured on the probe's own deck cut to 4.6 ns (tt, band 6, vctrl 0.3811 V, 11:38 UTC): as written,
the first divider edge after 1 ns at 3.034 ns; the same deck with the five ratio drivers' inputs
tied to the rails, at 4.368 ns (the ring deck's 4.353 ns). The same happens at other channels: with
benches/dev/mmd_start.tcl (the ring deck with the bits from the rails, and from the logic through
the loop deck's drivers, tt, band 6, vctrl 0.3811 V, the ring at 6.0 GHz for every N, `noic`, 2026-12-19 11:46 to 11:51 UTC) the
first edges were 4.0 VCO periods apart at N = 12 to 15 and 20 to 23 and 8.0 apart at N = 24, and
agreed (0.2 ps) at N = 16 to 19, where ratio2 and ratio3 are 0. The probe's check (0.15 ns) would
have stopped every channel but 16 to 19.

**Fix.** The decks start with the divider's ratio gates closed on the bits of the reset ratio N
(loopdeck::mmd_ic, benches/lib/loopdeck.tcl, with tests): m1 and m2 low and mb1 and mb2 high (the
gates of cells 0 to 2), mmd_last's a low with ab and the precharged a_y high (its gate), and each
held bit pl at the bit of N. Both the preset's ring decks and the loop deck (lock probe and runs)
get the same line, so the first divider cycle no longer depends on when the drivers' outputs arrive.
With it, benches/dev/mmd_start.tcl (same settings, `ic`, 11:42 to 11:46 UTC, the code of commit
7e87712) gave the same first edge from the rails and from the logic at every N from 12 to 24: the
largest difference 0.3 ps. At N = 16 (the loop bench's channel 16+1/8) the first edge is at 3.018 ns
with and without the fix, in both decks. The loop deck library's preset alone at channel 16+1/8, tt
(the header and netlist of the power run below, 12:15 to 12:21 UTC), with the fix (the library of
commit 7e87712) and without it (that of commit faf3931): band 4 and icode 6 in both, t_first 4.49734
and 4.49723 ns, t_second 8.46654 ns in both, lock_offset 530.38 and 530.33 ps, vctrl0 0.404649 V and
vctrl_lock 0.405019 V in both (to 1 uV), dac_gain 0.8742 and 0.8755: the loop bench's start there
moves by 0.1 ps. The loop bench itself was not run here.

**Run.** `signoff sim signoff/deltatile.toml power --corner tt --at frac=24.0` (2026-12-19, 11:51 to
12:05 UTC, commit 7e87712, transistors): the preset ran (band 6, icode 4, vctrl0 0.38104 V, +0.3
ppm), and over 32 reference periods after 4 from the lock point power_mw 0.6771 (the specification's limit: 30 mW): vco
0.534, outbuf 0.113, mmd 0.0117, pfddac 0.0079, bias 0.0052, retime 0.0049, refbuf 0.00014, lpf
1.9e-7 mW; the logic's drivers apart, 7.1e-6 mW; lock_ppm_window 89.9 ppm (the loop near lock, the
window's mean against 6.0 GHz); 527 transistors, 149 ns; cpu_s 775.7 (14.2 minutes of wall time).
