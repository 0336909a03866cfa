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
* rising edge and Tv/2 - d before the next one (d, the output flop's delay, is 15 to 20 ps over
* the corners). That keeps each div edge a third of a period or more from the sampling edge up to
* the corners' top frequencies, without an arbiter. The figures are in the mmd bench reports.
*
* Transistors: 2 x 11 = 22.
.subckt retime clk d phi0 phi1 vdd vss
X0 clk d phi0 vdd vss retime_ff
X1 clk phi0 phi1 vdd vss retime_ff
.ends
