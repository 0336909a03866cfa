# mmd: no DC operating point for the TSPC chain

- What broke: the first bench runs stopped before the transient: gmin and source stepping
  failed, then "Transient op failed, timestep too small".
- Cause: a TSPC flop has nodes that only capacitance holds (the output stage while clk is low,
  the first stage while clk is high), so the DC problem has floating nodes and no unique answer.
- Fix: the dev benches start the transient with `uic` (every node at 0 V, sources at their t = 0
  values) and let the divider settle for two div periods before anything is measured; the chain
  reaches its cycle from any state within one cycle. A deck that includes the mmd needs the same
  (or node sets that give the dynamic nodes a value).
- Related bench trap: an ideal pulse behind a resistor into a drv input (a pole of 0.2 to 5 ps)
  made ngspice stop with "timestep too small" at that node, at some frequencies and not others;
  the benches drive the drv input from the pulse directly and let the drv be the source impedance.
