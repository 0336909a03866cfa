# loop: d_cosim lost a VCO edge when Icarus woke itself at the same instant

Seen in the behavioural development loop (case split, tt): at about 193 ns the co-simulated
divider missed one rising VCO edge (an interval of 497 ps between two edges it saw, against
248 ps), so it divided by 17 in a cycle that should have been 16. The loop took a 248 ps phase
step and some 700 ns to recover, which spoiled the settling figures. The k0 case, with the
same PFD, happened not to meet it.

Cause: the offset PFD's reset delay was written inside the Verilog (`#(TUP)`), an event that
Icarus schedules for itself. At 193.1 ns that self-scheduled event fell on the same instant as
a VCO edge at the input, and d_cosim did not deliver the input edge. (Softening the VCO stand-in's
edges changed nothing: the loss is not an analog effect.)

Fix: no delay inside the co-simulated Verilog. The PFD raises `both` when ref and phi0 have both
come; an XSPICE `d_buffer` of 500 ps returns it as the input `rst`, which clears the PFD. The
Verilog now only reacts to its inputs. dev/run.tcl counts the VCO edges in every 8 divider
cycles (129 at 16 + 1/8) and prints `divider_glitches`, so a lost or doubled edge is seen.

**Run.** A development run of 2026-12-18, before 22:05 UTC, on the working tree that commit 19a2043 took (the fix with this note), schematic.
