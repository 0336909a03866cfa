# bias: up and down currents 5 % apart at ss

- What broke: at mid-window the up current was 4 to 5 % above sixteen down units at ss.
- Cause: the nmos mirror that feeds the up source's diode sat at Vds = vbp (0.43 V) while each
  unit, behind its switches, sits near 0.30 V; and the up source at mid-window has more Vsd than
  its diode. Both raise the up current through channel-length modulation.
- Fix: an always-on copy of the unit's switch (N20) in series with that mirror, so its Vds tracks
  a unit's, and an up source of 250 fins rather than 256 (16 x 16): 0.3 % at tt, 2.3 % at ss,
  -0.2 % at ff.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
