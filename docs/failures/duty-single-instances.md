# Duty cycle under mismatch: single-instance devices in the ring and the buffer's first stage

**What broke.** The first duty bench runs (2026-12-19, 06:25 to 06:38 UTC, on commit 29f2dda's
tree, `signoff sim signoff/deltatile.toml duty --corner C`) gave, over 30 seeds at 15 mV a
transistor instance: tt 45.21 to 54.30 % (sigma 1.52 points), ss 43.99 to 53.95 % (sigma 1.66:
duty_low missed), ff 46.17 to 54.66 % (sigma 1.41). The worst seed, 28, read 43.6 % at tt, and its
ring node osc already read 43.7 %.

**Cause.** The kit gives every transistor instance its own threshold offset, whatever its fins,
so a device drawn as one instance carries a whole 15 mV sigma. The duty bench's deck with one
instance at a time set to +15 mV (the rest at 0; ss, band 7, 6.0 GHz) measured the share of each:
outbuf's first stage (2 / 2 fins, reading the ring's slow edges) -0.87 and +1.03 points, its
second stage 0.33 and 0.35, stages 3 and 4 about 0.25 a device; in the ring's first stage the
inverter devices (256 fins, one instance each) +0.56 and -0.68, the starving devices 0.21 to 0.44;
the other stages 0.2 to 0.5 a device; at tt vco_bias's replica 0.26 and 0.23. Their squares add
up to about the variance the seeds showed.

**Fix.** Sizing for matching, every size kept: each device that stood as one instance is drawn as
several in parallel with the same fins in all (vco_stage N1, N2 4 x 64, N4, N6 5 x 5, N3 8 + 8 + 7,
N5 3 x 6; vco_bias N1, N2 5 x 1; outbuf stage 2 3 x 2 / 2), and outbuf's first stage grows from
2 / 2 to eight instances of 1 / 1, which the ring's osc node carries with a 3.3 mV higher control
voltage for 6.0 GHz at ss. With nominal devices nothing else moves. Duty bench, 30 seeds: ss 46.63
to 51.82 % (sigma 0.86), ff 48.82 to 52.73 % (sigma 0.65); the cells' comments give the figures.
The cost: 80 more transistor instances in every deck that holds the ring and the buffer (the duty
deck 220 to 300, the ring bench's decks likewise).

**Run.** A development run of 2026-12-19 06:25 to 06:38 UTC on commit 29f2dda, schematic.
