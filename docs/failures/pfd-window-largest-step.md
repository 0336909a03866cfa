# pfd_window: the hold deck stops at the flops' first edge with a largest step of 10 ps or more

**What broke.** The first hold deck of benches/dev/pfd_window.tcl (pfddac above its bias, each
input from an ideal source through 1 kohm with 20 ps edges, states held several ns with the
clocks high, trap) was meant to step up to 50 ps through the quiet holds. At tt it stopped on
'Timestep too small' at 1.031 ns, 11 ps after phi0 and phi1 had finished rising and q0 and q1 were
setting, ngspice naming node ref ("trouble with node ref"); with a largest step of 20 ps it
stopped at the same point, with 10 ps at 6.585 ns (the reset after ref's rise). Gear in place of
trap stopped at the same 1.031 ns. The run exited 0 and printed the deck's own end line after
the abort: the driver judges the log by deck::ngspice (benches/lib/deck.tcl), which caught it.

**Cause.** Not found. Not ref's time constant alone: 1 fF on each input (now in the deck, as the
inputs' wire and driver) did not move the stop. A PWL source of breakpoints every 2 ps around each
edge let 50 ps pass, but took 14,118 points where 5 ps took 3,540, for 111 s against 22 s.

**Fix.** A largest step of 5 ps (the driver's -tmax, 5 unless given): the hold and blank decks
ran to their ends at every corner, and the hold part runs the pfd cell alone (its pump's switch
gates as capacitors) so that 100 ns a state costs some 3 minutes of one core a corner.

**Run.** Scratch decks of the driver at tt, a development run of 2026-12-22 11:08 to 11:12 UTC on the
working tree that commit 2f140f8 took, schematic.
