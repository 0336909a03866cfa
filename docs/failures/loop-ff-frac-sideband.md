# Loop at ff: the 31.25 MHz sideband rose by 18 dB with the bias's R1

**What was seen.** The loop bench's frac_sideband_dbc (the 8-cycle pattern's sideband at channel
16+1/8, from the VCO edges of the 64-period window; printed, not a row of the specification) at ff
read -46.96 dBc in the run of 2026-12-19 12:52 UTC (commit 92022c5, bias R1 140 kohm) and -28.96 dBc
in the run of 13:42 UTC (commit 414aec2, R1 145 kohm, every pump current 3.5 % lower, the lock
offset 519.8 ps where it was about 500): `signoff sim signoff/deltatile.toml loop --corner ff --at
frac=16.125`, schematic. tt (-51.9 dBc) and ss (-56.4 dBc) hardly moved. In the same run the lock
error is 2.4 ppm and the reference spur -41.5 dBc; the phase error's 8-cycle ripple, read once a
reference period (loop_cycles.csv), is about 1 ps peak to peak, about what it is at tt.

**Cause.** Not found yet. The comparisons sit 520 ps and more after phi0, away from the pfd's
reset race (docs/failures/pfd-reset-race.md); the lock probe's DAC gain read 0.848 at ff. The
sideband from a 1 ps ripple alone would be near -44 dBc, so the edges carry more than the
once-a-period phase shows. To read next: the VCO edges within the pattern and the charge of each
comparison at ff.
