# pfddac: the bench locked onto the wrong comparison

- What broke: the first transients of the charge bench showed up high for 3.7 ns of every 4 ns
  and no down pulse at all.
- Cause: the operating point left the up flop set. phi0 and phi1 then arrived while up was high,
  reset it, and every later ref edge was compared with the next phi1: a steady phase error of
  one period less the intended one, which a tri-state PFD holds as long as the frequencies agree.
- Fix: the bench clears the three flops with an initial condition. In the closed loop the same
  state is an ordinary phase error that the loop pulls in.

**Run.** A development run of 2026-12-18, before 22:33 UTC, on the working tree that commit f22aad0 took (the fix with this note), schematic.
