# Loop deck: "time reversal in Icarus Shim VPI"

**What broke.** The first loop run stopped at 20 ps with `time reversal (2e-11->1.776e-11) in
Icarus Shim VPI`.

**Cause.** The co-simulation top delayed its outputs with `assign #20`. Icarus then schedules
an event of its own 20 ps ahead; ngspice reached it, rejected that time step and went back,
and Icarus cannot be taken back in time.

**Fix.** No delay inside the Verilog: the registers' 20 ps clock-to-output time is d_cosim's own
output delay (`delay=20p` in the model), which ngspice applies itself.

**Run.** A development run of 2026-12-18, before 23:25 UTC, on the working tree that commit 24414ef took (the fix with this note), schematic.
