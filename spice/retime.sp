* retime: the divider retimer of deltatile.
*
* Ports: clk d phi0 phi1 vdd vss
*   clk   the VCO (osc); loads it with 8 gates (the clocked devices of two TSPC flops).
*   d     div from the mmd (one flop input, 2 gates).
*   phi0  d retimed on the rising edge of clk; to the PFD/DAC and to the logic's clk_div.
*   phi1  phi0 retimed on the next rising edge of clk, one VCO period later; to the PFD/DAC.
*
* Topology: two retime_ff in series, both on clk. phi0's edges follow a VCO rising edge by one
* flop delay, so they carry none of the delay accumulated along the divider chain; phi1 follows
* phi0 by exactly one VCO period. Both are as wide as div: one VCO period.
*
* Metastability (Meninger's thesis, 6.1.2 to 6.1.5): the thesis retimes an asynchronous divider
* output whose phase against the VCO is unknown, hence its arbiter. Here div is already launched
* by the VCO's falling edge (mmd_negff), so its phase against the sampling (rising) edge is set by
* one flop's delay and does not move with the ratio or the chain: div rises Tv/2 + d after a
* rising edge and Tv/2 - d before the next one (d, the output flop's delay, is 10 to 18 ps over
* the corners). That keeps each div edge more than a third of a period from the sampling edges up
* to the corners' top frequencies, without an arbiter. Simulated (benches/dev/mmd_ratio.tcl,
* every ratio 8 to 31, schematic netlists with wire_c, clock from a drv leaf, phi0 and phi1 each
* loaded by four 2-fin gates, phi0 also by 0.5 fF), div rising edge after / before the VCO's
* rising edges, and the div-to-phi0 delay:
*   tt 3.0 GHz (Tv 333 ps) 180.1 / 153.2 ps  div to phi0 177.7 ps
*   tt 6.0 GHz (Tv 167 ps)  96.8 / 70.0 ps   div to phi0 94.6 ps
*   ss 6.5 GHz (Tv 154 ps)  94.9 / 59.0 ps   div to phi0 91.8 ps
*   ff 7.5 GHz (Tv 133 ps)  76.9 / 56.5 ps   div to phi0 75.3 ps
* The spread over the 24 ratios was 0.2 ps or less at each point. phi0 and phi1 are 1.02 to 1.07 Tv
* wide (at vdd/2); phi1 follows phi0 by one Tv. Not simulated: mismatch, doubled wire load, supply
* noise; no metastability run (no div edge came within 56 ps of a sampling edge).
*
* Power from its own supply at tt, 4 GHz, ratio 16 (benches/dev/mmd_power.tcl): 3.5 uW, with
* the loads above.
*
* Transistors: 2 x 11 = 22.
.subckt retime clk d phi0 phi1 vdd vss
X0 clk d phi0 vdd vss retime_ff
X1 clk phi0 phi1 vdd vss retime_ff
.ends
