# Loop presets: ring decks stopped on 'Timestep too small' at ff

**What broke.** At ff the loop bench's preset ring decks (band search and the control-voltage
search: the ring with outbuf and 25 fF, the divider and the retimer) stopped now and then with
"Timestep too small ... trouble with node vctrl": in the clean-clone run four of them, and in a
run of the same decks here five of fifteen, at times from 0.11 ns to 8.5 ns. The bench ran each
such deck again with another printing step, and any ngspice error voids a signoff run.

**Reading the failing step.** With `set ngdebug` ngspice says why: "non-convergence, node vctrl
is nan". The Newton iterate went to NaN; ngspice restarts Newton from its last iterate after a
rejected step, so every smaller step failed the same way down to the smallest (6.2e-24 s), and
vctrl is only the first node of the matrix that it checks. The accepted steps just before were
all at the largest step (4.96 ps), with a TSPC or PFD node (the retimer's outputs, the PFD's q0
and q1, a divider cell's inner node) moving half the supply in one step. The same decks ran with
the Sparse solver, with rshunt or a larger gmin, and with a larger Newton limit no better: not a
singular matrix and not slow convergence. Two things set those edges apart from the loop deck,
which ran its whole 566 ns at ff:

- the retimer's outputs drove only their wire load (0.15 fF); in the loop they drive the PFD;
- the decks started from every node at 0 V but vdd and osc: the ring from its metastable point,
  so osc lingered near mid-rail for some 60 ps with every TSPC stage half on, and both retimer
  outputs rose once at about 0.09 ns and set the PFD (in the loop deck too: the loop bench then
  started the reference a period early to clear it).

**Fix.** The preset decks load each of the retimer's outputs with 0.5 fF for the PFD's input
gates (with the PFD itself there, a deck stopped the same way on the PFD's own first edge, at
3.08 ns), and every deck of benches/lib/loopdeck.tcl starts as a running circuit does: vctrl at
the control voltage, the ring at a full-swing phase of its oscillation (osc and n3 low, n2 high),
the retimer's flops low and consistent with their input (q low; qb, r_y, x and n1 high), the
PFD's flops cleared. Each deck runs once, at the loop's largest step: the bench no longer runs a
deck again (run_stepped is removed).

Measured at ff, -40 C (band search and control-voltage decks, 10 ns each): the five decks that had
stopped, and ten more at bands 0 to 4 and control voltages of 0.357 to 0.437 V, ran through with
the 0.5 fF loads and that start; a band-0 deck that still stopped at 0.108 ns with the loads alone
(its ring starting from the metastable point, both retimer outputs rising) ran once the ring
started at a full-swing phase. The loop bench's presets at ff then ran through in one run each.

**Run.** A development run of 2026-12-19, before 07:35 UTC, on the working tree that commit eebc49e
took (the fix with this note), schematic.
