# mmd: no DC operating point for the TSPC chain

- What broke: the first bench runs stopped before the transient: gmin and source stepping
  failed, then "Transient op failed, timestep too small".
- Cause: a TSPC flop has nodes that only capacitance holds (the output stage while clk is low,
  the first stage while clk is high), so the DC problem has floating nodes and no unique answer.
- Fix: the dev benches start the transient with `uic` (every node at 0 V, sources at their t = 0
  values) and let the divider settle for two div periods before anything is measured; the chain
  reaches its cycle from any state within one cycle. A deck that includes the mmd needs the same
  (or node sets that give the dynamic nodes a value).
- Related bench trap: "timestep too small" at some clock frequencies and not others (every run
  near 3 GHz, none at 4 to 7.5 GHz), blamed on the clock driver's nodes. The cause was nodes with
  no capacitance but the devices' own: the outputs of the bench's load inverters on phi0 and phi1,
  and a resistor into the drv input. The benches give each load output 0.5 fF and drive the drv
  input from the pulse directly.

**Run.** A development run of 2026-12-18, before 22:19 UTC, on the working tree that commit 89b5d12 took (the fix with this note), schematic.
