# The charge deck measured the reset delay's drift as the DAC's gain and bend

**What broke.** The model bench's charge deck (benches/model/charge.tcl) gave at tt a DAC gain of
1.012, a bend of -0.252 Iu Tv at k = 8, a fixed charge of +2.48 fC and the cancellation pulse's
centroid 123 ps after phi0 (`signoff sim signoff/deltatile.toml model --corner tt`, 2026-12-19
11:31 UTC, commit faf3931, schematic). A pump drawn otherwise (its sources degenerated, a design
tried on a branch and not landed) gave a gain of 1.171 and a bend of +0.402 in the same deck,
though the currents of the comparisons themselves looked alike: the figures followed something
other than k.

**Cause.** The deck starts the bias at its operating point and had two settling comparisons.
The up pulse's end after the reference edge (where cp's current falls back through 30 uA, read
from the deck's own current trace) moved in the first comparisons: 599, 583, 571, 565, 561, 559,
555, 555, 553 ps in comparisons 0 to 8, then 553 ps to the end (the degenerated pump: 527 rising
to 545 ps). The pump's switching moves the reset delay's mirrored current to a steady state of
its own over some 30 ns. The measured comparisons run k = 0, then 8, then 16 in time order, so the
drift that fell inside them (-16 ps, about 1 fC of up charge) was read as a dependence on k. The
DAC gain, the bend and the fixed charge of the model bench's runs until this fix carry that drift,
and so did the model's fractional spur: the bend alone gives -32.3 dBc at tt with equal units at
the exact gain.

**Fix.** Eight settling comparisons at k = 0 (charge::nsettle). From comparison 8 on, the
pulse's end held within 2 ps. The deck is 6 comparisons (24 ns) longer: about 60 s more processor
time for the model bench's charge deck, and the same for the step bench's. A test
(tests/test_model_blocks.tcl, charge-schedule-settle) checks the schedule and that no settling
comparison is measured. The model bench's figures after the fix are in the README's results.

**Run.** A development run of 2026-12-19 11:31 UTC on commit faf3931, model on the schematic blocks.
