* draft
.subckt retime clk d phi0 phi1 vdd vss
X0 clk d phi0 vdd vss retime_ff
X1 clk phi0 phi1 vdd vss retime_ff
.ends
