# vco: frequency measured inside ngspice's control language gave wrong numbers

- What broke: a development sweep measured each vctrl point with `meas tran ... when v(osc)=...
  rise=8` in a .control loop. Slow points had fewer crossings than asked; the measure failed,
  the next expression printed a stale or garbled vector, and a result was still echoed.
- Cause: a failed .meas keeps its old value and a control-language loop carries on after it;
  a vector named like a shell variable (p) was also expanded to something else.
- Fix: the ring bench writes each transient's osc waveform with wrdata and measures it in Tcl
  (benches/ring/measure.tcl), failing on a missing or garbled file, rerunning a point that is
  short of crossings, and checking that every transient reached its stop time.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
