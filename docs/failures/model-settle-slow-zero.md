# Model: a 5 % step settles to 100 ppm in 1.5 to 3.4 us, over the specification's 1 us

**Symptom.** The model bench's settle_ns (a channel step from 16+1/8 to 5 % above it, band search
off, until the output frequency over 16 reference periods stays within 100 ppm) printed 1584, 1952
and 1068 ns at tt, ss and ff with C1 at 400 pF; with C1 at 800 pF and the third pole (R2 1 kohm,
C3 1.6 pF) CI1 (the record of runs; commit 9facea8) gave 2580, 3404 and 1940 ns.

**Cause.** The pump slews C1 for about 200 ns, the phase error reaches 1.7 to 1.8 ns, and the loop
pays it back along its slow mode, the filter's zero (R1 C1 = 772 ns at tt, x 1.44 at ss): the
frequency error falls below 100 ppm only once the phase error is about 100 ppm x R1 C1 (77 ps at
tt). With C1 = 800 pF the loop is far overdamped (about 0.9 MHz, damping about 2.2 at tt). The
charge that C1 needs comes only through the phase error, so only more pump current makes it
smaller.

**Tried** (model/pll.py on the model bench's parameters with the lpf cell's filter put in,
2026-12-19 11:33 to 11:46 UTC; settle_ns at tt / ss / ff, 2584 / 3404 / 1948 without any). 1. A
faster filter (model/filter_scan.py): tt under 1 us, not ss, and peaking over 2 dB at tt's
low-gain channels before ss settles. 2. A glide of the channel word: no better (G = 50: 2608 /
3376 / 2068), the phase error's integral being fixed by C1's charge. 3. Gear shifting with the
damping kept (icode 15, R1 / 2): 1508 / 2260 / 1064 ns at 250 cycles. 4. The proportional gain kept
across the switch: best 1076 / 1316 / 1064 ns. 5. R1 divided by about four while the current is at
icode 15, both switched back after N cycles; with the switch as drawn (R5 230 ohm: R1 238.7 /
304.5 / 184.2 ohm on, benches/model/fastlock.tcl) 185 cycles give 896 / 860 / 900 ns, worst 988
over the pump current x0.8 and x1.2 (`python3 model/fast_scan.py`).

**Fix.** Candidate 5: the fast-lock mode of a channel hop (rtl/fast_lock.sv; the lpf cell's
switched branch; CTRL.FAST_EN and FAST, reset to 185 cycles at icode 15). A channel write arms it;
from the loop's next release the pump runs at icode 15 with the switch closed for 185 reference
cycles (740 ns), then both come back together. The model's settle figure is the hop with this
mode (pll.FastLock); settle_nofast_ns the same hop without it. The mode acts only on a hop: the
rows measured in lock see the filter and codes as before. The margin is 10 to 14 % in the model
and 976 to 988 ns against a loop gain 20 % low; a wider one needs more current than icode 15 gives
or a smaller C1 (which the loop bench's lock tail needs, docs/failures/loop-slow-tail.md).

**Run.** Development runs of 2026-12-19 11:40 to 12:05 UTC on commits 3866937 (tt, ss) and
334c513 (ff), model (`signoff sim signoff/deltatile.toml model --corner C`): settle_ns 892, 860,
900 (settle_nofast_ns 2580, 3404, 1940); R1 with the switch on 238.66, 302.31, 184.64 ohm; at tt
other 5 % hops within their bands 812 to 908 ns (without the mode 2388 to 2692). In lock the loop
bench (a development run of 2026-12-19 11:59 to 12:34 UTC on commit 83efc94, schematic): tt 16.05
ppm, ss 2.99 ppm, the switch off.
