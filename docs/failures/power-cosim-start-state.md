# The power bench's logic came up in another state in one run of the same deck

**Symptom.** The power bench (tt, channel 24.0) ran the same deck in W9 and in W11 (the record of
runs; nothing that the bench reads differs between their commits): the same preset (band 6, icode
4), the same compiled logic, yet the co-simulated logic's outputs read band 6 and icode 4 from 0.19
ns in W9 and band 4 and icode 0 in W11, before the reset's release at 0.32 ns. W9's window held
6.00 GHz (lock_ppm_window 142.05, power_mw 0.6895); W11's ran band 4 at 3.85 to 3.96 GHz
(lock_ppm_window 346182.05, power_mw 0.6528). The row (at most 30 mW) was met by both, but W11's
figure is not that of a loop locked at 6.0 GHz. W11's and W9's own decks, cut to 2 ns and run three
times each (2026-12-21 08:48 UTC), read band 6 and icode 4 every time: one start in eight runs.

**Cause (not shown).** Every loop deck's reset source was 0 V from t = 0 to 0.3 ns, then vdd; the
logic's registers take their reset on a falling edge of rst_n, and the adc_bridge's first value is
the only edge there is. W11's power.dat holds ratio 16, k 0, band 4, icode 0 and hold 0 from 0.032
ns to its end, the ratio never moving though phi0 ran, where its lock probe from the same folder's
loop.vvp read ratio 24: no register of that logic resets to ratio 16, and a logic that no reset
reaches reads 0 on every code (tests/test_loopdeck.tcl, reset-5). So W11's power run did not run
the logic compiled in its folder, or that logic never ran; a missed reset edge is not shown.

**Fix.** The reset source of every loop deck is high at t = 0, falls from 10 to 30 ps and is
released from 0.30 to 0.32 ns (loopdeck::reset_pwl): a falling edge of rst_n from 1 after the
bridge's first value, whatever Icarus held at time 0. The power bench fails, naming the cause and
printing no power figure, when lock_ppm_window exceeds 1000 ppm or the logic's band, icode or hold
at the core's pins is not the preset's at the window's start, middle or end (benches/power.tcl).

**Run.** A development run of 2026-12-21 10:38 to 10:55 UTC on commit 0a6fa5f, its working tree
with these changes, schematic and logic: band 6, icode 4, lock_ppm_window 142.19, power_mw 0.6895,
cpu_s 1028.3; that deck cut to 2 ns eleven times and W11's with the new reset three times (10:58
to 11:01 UTC): band 6, icode 4, hold 0, ratio 24 and k 0 from 0.030 ns every time. Then W12 (the
record of runs; commit 8fd4245): band 6, icode 4, lock_ppm_window 145.76, power_mw 0.6895.
