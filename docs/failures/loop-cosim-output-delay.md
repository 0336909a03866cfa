# loop: d_cosim outputs a nanosecond late by default

Seen in the behavioural development loop: every output of the Verilog model (phi0, up, dn0 ...)
came about 1 ns after the input edge that caused it, so the PFD pulses stood 1 ns after the
reference edge in the waveforms and the first measured phase error was 1 ns off.

Cause: the d_cosim model, like the XSPICE bridges, has an output delay of 1 ns unless told
otherwise. Inside the model the timing was right (both inputs were late by the same amount),
but the analog pulses and the measurement were not.

Fix: `delay=1e-12` on the d_cosim `.model` line, as on the bridges (`rise_delay`,
`fall_delay`). The deck's phi0 now follows its VCO edge by about 6 ps (bridges and the 5 ps
output edge), which the measurement takes out by comparing with the settled timing error.

**Run.** A development run of 2026-12-18, before 21:57 UTC, on the working tree that commit ca7311c took (the fix with this note), schematic.
