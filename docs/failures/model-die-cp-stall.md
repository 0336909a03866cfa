# The die deck stalls with cp held by a source alone

**Symptom.** The model bench at ff, on the bias with ok's pull-down (`signoff sim
signoff/deltatile.toml model --corner ff --out build/p_ff`, the main checkout, 2026-12-22 from
12:57 UTC, schematic), did not end: the nominal die's deck (benches/model/die.tcl, die_s0_wide,
its operating point by gmin stepping after the plain one failed) had run 17 minutes of processor
time at 13:20 UTC where the same deck took 65 s in W19. A copy of the deck without the pull-down
stalled the same way: the two decks differ from W19's in cp's held value by 1.6e-7 V. Earlier, on
the cells of commit 7cf2d89, the nominal die at tt had stalled at 16.40 ns (33 minutes where it
takes 37 s) for 3 of 7 values of cp within 2e-7 V of the window's middle.

**Cause.** cp was held at VCP by an ideal voltage source alone, with sixteen unit switches and
the up source on it: at some values of VCP the transient's step control on that node collapses
(the cause inside ngspice was not found); which values do is a matter of the seventh digit.

**Fix.** cp held through 0.01 ohm (`vcp cpx 0 VCP`, `rcp_hold cpx cp 0.01`); i(vcp) is still
cp's current. The stalled ff deck with it ran in about 60 s, its charges within 1e-4 of W19's
(-1.01501e-14 against -1.01490e-14 C in the first comparison, the pull-down's draw besides);
earlier, at tt, all seven values of cp ran in 37 to 42 s with the charges moved by under 3e-5.

**Run.** The deck copies in a scratch folder, 2026-12-22 13:22 to 13:27 UTC (ngspice -b, the
bench's own deck text, schematic); then the model bench at tt, ss and ff on the fix.
