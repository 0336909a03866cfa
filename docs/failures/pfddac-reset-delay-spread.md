# pfddac: up pulse too short at ff

- What broke: the first reset delay, a 200 nm, 1-fin pmos charging 8 fF behind the NAND, gave an
  up pulse of 490 ps at tt, 941 ps at ss and 240 ps at ff. At ff that is below the slowest VCO
  period (333 ps), so phi1 could arrive after ref in lock and the reset would wait for it.
- Cause: the current of a long, weak pmos at full gate drive moves by about 3x between ss at
  125 C and ff at -40 C, and the capacitor moves with cfac in the same direction.
- Fix: the charging current is a mirror (2 fins, 80 nm) of the bias's reference current, which is
  PTAT over R and so nearly flat over the corners, onto 1.1 fF: 510 ps tt, 525 ps ss, 445 ps ff.
  This needs the reference's gate voltage as a port: vbd on bias, pfd and pfddac.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
