# Ring transients stopped with 'Timestep too small' on vctrl

**Seen:** the ring bench at tt, -40 C and 125 C, failed on one point of band 2 (-40 C) and of
band 1 (125 C), the lowest control voltage of the window (0.144 V): ngspice stopped the transient
at about 1 ns with "Timestep too small ... trouble with node vctrl". The loop bench's preset
deck failed the same way in band 0 when its largest step was raised from 5 ps to 7 or 10 ps.
The failing point alone, in a deck of that one transient, ran through; with the other points'
transients after it in the same deck it stopped: a numerical failure, not the circuit's.

**Cause:** not pinned down. The failure moved with the largest step and with what else the deck
ran, so it is numerical. vctrl came from an ideal source behind 1 kohm and 20 fF, so it was a
node of its own, tied through the gate capacitance of the three starved stages and the replica
bias to nodes that swing rail to rail; and the decks started with vdd at 0 V in their initial
conditions, which gave the replica bias's 20 fF from vbp to vdd the wrong starting charge (see
loop-bias-start.md).

**Fix:** the ring bench holds vctrl by the ideal source itself; the loop bench's preset deck
drives it through the lpf cell with the loop deck's own solver options and largest step (see
loop-preset-vctrl-impedance.md). Both name vdd in their initial conditions. The ring bench also
runs a point whose transient stopped short again with a smaller step, at most three runs a
point.

**Run.** A development run of 2026-12-19, before 00:28 UTC, on the working tree that commit 74ff88a took (the fix with this note), schematic.
