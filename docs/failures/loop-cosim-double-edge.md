# loop: a VCO edge counted twice in the co-simulated divider

Seen in the behavioural development loop (case split, tt, first run): at about 196 ns the
divider divided by 17 twice in a row; the loop saw a one-VCO-period (248 ps) phase step and took
some 700 ns to recover, which spoiled the settling figures.

Cause (most likely): the divider counts VCO edges inside Icarus through d_cosim, which cannot
step back in time. Near that point the simulator cut its step to 1 fs (two breakpoints close
together); an edge that the analog side crossed, rejected and crossed again reached the
Verilog twice.

Fix: the VCO stand-in's square wave was made gentler (tanh gain 4 instead of 10: edges of
about 20 ps instead of 8 ps), which keeps the steps regular at the edges; and dev/run.tcl now
counts the VCO edges in every 8 divider cycles (must be 129 at 16 + 1/8) and prints
`divider_glitches`, so a run with a doubled or lost edge is seen as such.
