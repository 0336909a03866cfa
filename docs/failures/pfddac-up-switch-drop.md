# pfddac: control window closed at 0.40 V at ss

- What broke: with an 8-fin up switch and a 4-fin-per-unit up source, pump_window gave
  0.18 to 0.40 V at ss (0.665 V, 125 C), short of the 0.50 V that the specification's window needs.
- Cause: the up switch carried 72 uA with only the cp voltage as its gate drive and dropped
  200 mV; the up source then had 0.17 V across it and left saturation.
- Fix: a 64-fin switch (24 mV drop at 0.5 V), and an up source of 16 fins per unit (80 nm) so
  that it runs in weak inversion and stays within 10 % down to about 0.15 V across it:
  0.185 to 0.525 V at ss.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
