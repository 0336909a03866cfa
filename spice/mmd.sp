* draft
.subckt mmd clk ratio0 ratio1 ratio2 ratio3 ratio4 div vdd vss
X0 clk m1 ratio0 mb1 m1 o0 m0 mb0 vdd vss div23
X1 o0 m2 ratio1 mb1 m1 o1 m1 mb1 vdd vss div23
X2 o1 m3 ratio2 mb2 m2 o2 m2 mb2 vdd vss div23
X3 o2 ratio3 ratio4 m3 vdd vss mmd_last
XF clk mb0 div vdd vss mmd_negff
.ends
