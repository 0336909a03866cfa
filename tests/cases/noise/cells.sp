* cells for tests/test_noise.tcl: two subcircuits that hold a device of the same name
.subckt other a b vdd vss
Nd5 a b vdd vdd pmos_lvt l=20n nfin=7
.ends
.subckt pfd ref phi0 vbd vdd vss
Nd5 ds vbd vdd vdd pmos_lvt l=80n nfin=2
Nd6 dr dn ds vdd pmos_lvt l=20n nfin=1
.ends
