# Loop bench: the pump had no current for the first 60 ns

**What broke.** The first whole-loop run at tt (channel 16+1/8, phase error 159 ps at the first
comparison) kept its phase error near 160 ps for some 60 ns, with the control voltage still, then
swung to -85 ps and crept back over the rest of the run: lock_ppm 131.

**Cause.** The run starts from initial conditions with every node not named at 0 V. The bias
cell's beta multiplier (0.49 uA of reference into 50 fF on vbd, a mirrored 3.9 uA into 400 fF on
vbn) takes tens of nanoseconds to start from there, so the PFD/DAC drew no current and the loop
ran open meanwhile, its ring drifting at the preset's frequency error.

**Fix.** The bench finds the bias cell's operating point at the corner and icode (an .op of the
cell alone) and starts every node of the cell there.
