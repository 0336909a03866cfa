# Loop bench: start-up edges of the retimer drained the filter

**What broke.** With the bias started at its operating point, the second whole-loop run at tt
lost 13 mV of control voltage in the 4.6 ns before its first comparison; the phase error swung
to -430 ps and the run ended at lock_ppm 143.

**Cause.** The run starts from initial conditions (uic), which name only some nodes of the TSPC
flops of the retimer and the divider, so they start in no defined state: phi0 and phi1 rise
once, about 0.1 ns after the start, as the ring starts. That set the PFD's q0 and q1,
and the down units, now with their bias, drained cp until the first reference edge came to
reset the PFD. Initial conditions on the retimer's inner nodes and on the divider's mod chain and output
flop did not remove the edge.

**Fix.** The bench's probe run records the start-up edges of phi0 and phi1. When both come,
the reference starts one period before the first counted comparison: that edge finds q0 and q1
set, so the up pulse and the reset clear the PFD with about the charge of one comparison (the
loss fell to about 2.5 mV on C2, restored by the up pulse within a nanosecond). That edge is
not counted as a comparison. When neither comes, the reference starts at the first comparison;
when only one comes, the bench fails, since the PFD would be left half set.

**Run.** A development run of 2026-12-19, before 01:14 UTC, on the working tree that commit f706c7a took (the fix with this note), schematic.
