# ISF: a kick on the edge read against an edge it had already moved

**What broke.** In the first kick transient of the ring (36 kicks of 1 fC into osc at tt, band 4,
4.005 GHz), the kick that fell 0.6 ps after a rising crossing of osc read a delay of +40 fs
between its neighbours' -1289 and -837 fs: a step in the impulse sensitivity where it is smooth.

**Cause.** The kick is a 2 ps triangle centred on its time, so its first half came before that
crossing and moved it; the crossing was then the last edge "before" the kick in the fit, and the
phase was counted from it.

**Fix.** noise::kick_shifts fits the edges before a kick only up to a twentieth of a period before
it, and takes the kick's phase from the fitted line of the unmoved edges, not from the last edge.
The same run then reads -1151 fs at that phase, between its neighbours.

**Run.** A development run of 2026-12-19, before 06:25 UTC, on the working tree that commit 8541e7f took (the fix with this note), schematic.
