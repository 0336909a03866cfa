# Power bench: the loop preset stops at channel 24

**What broke.** `signoff sim signoff/deltatile.toml power --corner tt --at frac=24.0` (2026-12-19,
07:30 UTC on commit d1a19ab, again at 07:55 UTC with benches/lib/loopdeck.tcl as in 04d993d and
at 08:06 UTC as in 1cce423) failed in loopdeck::preset: "the lock probe's first divider edge (3.035e-09 s) is far from the ring deck's
(4.353e-09 s)". The presets before it ran: band 6, vctrl 0.3811 V for 6.0 GHz at tt.

**Cause.** The lock probe places its comparisons from the first retimed divider edge of the
preset's last ring deck, and then requires its own first edge within 0.15 ns of it. In the ring
deck the ratio bits are drvi inverters tied to the rails, 24 from the start. In the probe they
come from the co-simulated logic, and rtl/frac_acc.sv holds its ratio register at RST_RATIO
(16) in reset, so the first divider cycle is 16 VCO periods long, not 24: the probe's first edge
came 1.318 ns (eight VCO periods) before the ring deck's, and from then on both divide by 24
(the probe's edges 4.0015 ns apart, its ratio 24.00). At channel 16+1/8 N equals the reset
ratio and the two first edges agree.

**Checked since.** In Icarus, rtl/ctrl_cosim.sv compiled with N = 24 (as the loop deck library
compiles it) holds ratio at 24 in reset and after it, so the logic's reset ratio is not the cause
when the deck co-simulates ctrl_cosim; CI's signoff run of 2026-12-19 09:31 UTC (commit 9facea8)
stopped the same way. The short first cycle comes from the deck's start (the drivers' and the
divider's state before the logic's first output), not yet found.

**Fix.** Not made yet: the lock probe and its check belong to the loop deck library, the reset
ratio to the logic (a reset ratio of N, or a ring deck whose first cycle is the reset ratio's,
would make the two agree). The power bench is built on it and stands pending until the preset runs at channel 24. At channel 16+1/8,
where the preset runs, the bench ran through (07:43 UTC, tt: 0.666 mW in all, the vco 0.561 mW,
outbuf 0.077 mW; 690 s of one core, presets included), which checks the bench but is not the
row's channel.
