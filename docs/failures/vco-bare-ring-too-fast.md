# vco: bare starved ring far above the band plan

- What broke: the first cut (2-fin inverters, 1-fin floor, 2-fin control devices, 0.3 fF bank
  unit) ran band 7 at 12 to 18 GHz and, scaled up eightfold for power, at 21 to 34 GHz at tt
  over 0.20 to 0.50 V; band 7 was useless and the bank had to span more than 6 to 1.
- Cause: a three-stage ring of ASAP7 FinFETs has very little node capacitance (about 3 fF per
  node at 8-fin sizes), so its bare frequency is set by device current over device capacitance.
- Fix: the inverter devices were made about ten times the starving fins (256 fins). Their gate
  and drain capacitance is a fixed node load of about 40 fF, which tracks process instead of the
  capacitor spread (cfac), and the starving devices set the current. Band 7 came down to
  6 to 10 GHz at tt, with the power near 0.5 mW.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
