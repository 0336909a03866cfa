# Bias start-up check: 'Timestep too small' at vn as the reference snaps on

**What broke.** The first decks of the bias's start-up check (benches/model/bias_start.tcl: the
bias cell alone, its supply ramped from 0 V) stopped on `Timestep too small ... trouble with node
"xb.vn"` at the instant the reference snaps on (its current going from some nA to 0.46 uA in a few
ns): a 1 us ramp at tt with a largest step of 10 or 20 ns (trap or Gear) or 5 ns (Gear; trap
passed) (at 0.48 us, vdd 0.34 V), the same ramp at ff with 2 ns (at 0.60 us), a 100 us ramp at ff
with 20 ns (at 33 us, vdd 0.24 V), and the reference started from its off state at ff with 5 ns
(at 4.85 us). The cell before its pull-down on ok, and with it for the 100 us ramp. The step ngspice gave up at is
about 1e-12 of the largest step whatever that step is.

**Cause.** Not found. The same points failed with trap or Gear, with trtol 0.5, 1 or 50, chgtol
1e-17 to 1e-12, itl4 100, gmin 1e-15, abstol 1e-14 or 1e-10, reltol 1e-4 or 1e-2, vntol 1e-4 and
rshunt 1e12 (and KLU, at 316 s for 7 us). Only a smaller largest step passed, which suggests that what
fails is a step too long going into the snap rather than the steps that ngspice then cuts. A copy of the cell without the
icode branches' N22_0-3 (the gates on vn that mirror the reference into vbq) passed once where the
cell failed; not pursued.

**Fix.** Fixed largest steps, half the largest that passed at every corner: 0.5 ns for the 1 us
ramp (1 ns passed at ff), 5 ns for the 100 us ramp and the dip (10 ns passed at ff); Gear. No
run is repeated with other steps. The check costs some 40 s of processor time a corner, the 100 us
ramp 25 s of it.

**Runs.** Decks of the bias alone (a development run of 2026-12-22 11:05 to 11:25 UTC on the working
tree that commit eb63978 took, schematic with the wire load), then `tclsh benches/dev/pump_match.tcl CORNER DIR -parts 'vbd
ramps'` at tt, ss and ff (11:24 to 11:27 UTC): every case passed.
