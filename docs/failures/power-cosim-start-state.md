# The power bench's logic came up in another state in one run of the same deck

- Seen: the power bench (tt, channel 24.0) ran the same deck in W9 (commit d879f43, 2026-12-21
  06:14 UTC on) and in W11 (commit eedb853, 07:17 UTC on; nothing that the power bench reads
  differs between the two commits): the same preset (band 6, icode 4, vctrl0 0.38262 V), the
  same compiled logic (loop.vvp equal but for Icarus's addresses), and yet the co-simulated logic's
  outputs read band 6 and icode 4 from 0.19 ns in W9 and band 4 and icode 0 in W11, before the
  reset's release at 0.32 ns. W9's window held 6.00 GHz (lock_ppm_window 142.05, power_mw 0.6895);
  W11's ran band 4 at 3.85 to 3.96 GHz (lock_ppm_window 346182.05, power_mw 0.6528, its output
  buffer 0.075 against 0.112 mW). The row (at most 30 mW) is met by both; W11's figure is not
  that of a loop locked at 6.0 GHz.
- Not repeated: W11's own deck (its folder copied, the same loop.vvp, the transient cut to 2 ns)
  run three times, and W9's three times, by ngspice 45 under the project's .spiceinit
  (2026-12-21 08:48 UTC, six at once on this machine): every run read band 6 and icode 4 at 0.19,
  1.0 and 1.9 ns. So the start of W11's power run was not the deck's: one start in the eight
  runs of this deck seen.
- Cause, not yet shown: the reset source of every loop deck (benches/lib/loopdeck.tcl, vrst) is
  0 V from t = 0 to 0.3 ns, then vdd. The logic's registers take their reset on a falling edge of
  rst_n; the first value that the adc_bridge gives rst_n is the only edge there is (the note on
  the reset test that read x: a variable that starts at 0 makes no edge). Whether that first value
  makes an edge in the logic looks to be the bridge's or Icarus's initial state, not the deck's;
  a start without the reset leaves the registers at whatever they hold.
- Fix, not built (it changes every loop deck, so it waits for the next whole run): a real
  falling edge on rst_n after t = 0 (vdd, then 0 from 0.1 to 0.3 ns, then vdd), and the power bench
  failing, named, when its window is not locked (lock_ppm_window above some hundreds of ppm), as
  the loop bench judges its own. Pending power_cosim_start.
- Read again: W11's power.dat holds ratio 16, k 0, band 4, icode 0 and hold 0 from 0.032 ns to
  the run's end (137 ns), the ratio never moving though phi0 ran; its lock probe, from the same
  folder's loop.vvp (N = 24, band 6), read ratio 24, band 6, icode 4 from 0.032 ns. No register of
  that logic resets to ratio 16, and a logic that no reset reaches reads 0 on every code (the
  bridges' output of Icarus's x; tests/test_loopdeck.tcl, reset-5). So W11's power run did not
  run the logic compiled in its folder, or that logic never ran; a missed reset edge is not
  shown to be the cause. From uic the adc_bridge's first value is 0 whatever the source holds (a
  reset source held high throughout still reset the logic at t = 0, reset-6), so the old reset
  always had its one edge, from x.
- Built: the reset source of every loop deck is high at t = 0, falls from 10 to 30 ps and is
  released from 0.30 to 0.32 ns (loopdeck::reset_pwl): a falling edge of rst_n from 1 after the
  bridge's first value, whatever Icarus held at time 0. The power bench fails, naming the cause
  and printing no power figure, when lock_ppm_window exceeds 1000 ppm or the logic's band, icode
  or hold at the core's pins is not the preset's at the window's start, middle or end
  (benches/power.tcl). Run (2026-12-21, worktree of commit 0a6fa5f with these changes, tt,
  channel 24.0, `signoff sim signoff/deltatile.toml power --corner tt --at frac=24.0`, 10:38 to
  10:55 UTC): band 6, icode 4, lock_ppm_window 142.19, power_mw 0.6895, cpu_s 1028.3. That run's
  deck cut to 2 ns, eleven times, and W11's own deck with the new reset line, three times
  (10:58 to 11:01 UTC, one after another, ngspice 45, the project's .spiceinit): every run read
  band 6, icode 4, hold 0, ratio 24 and k 0 from 0.030 ns and at 0.19, 1.0 and 1.9 ns.
- Since: in W12 (`.ci/run` on a clean clone of commit 8fd4245, 2026-12-21, the power bench at
  tt, channel 24.0) the window was locked: band 6, icode 4, lock_ppm_window 145.76, power_mw
  0.6895; pending power_cosim_start met and removed.
