* cells for tests/test_noise.tcl: a reset delay of static stages, dn to nad, and chains that are
* not one
.subckt pfd ref up q1 rst vdd vss
Nd1 dn up vdd vdd pmos_lvt l=20n nfin=1
Nd3 dn up vss vss nmos_lvt l=20n nfin=2
Ndp1 d1 dn vdd vdd pmos_slvt l=20n nfin=1
Ndn1 d1 dn vss vss nmos_slvt l=20n nfin=1
Ndc1 vss d1 vss vss nmos_slvt l=200n nfin=8
Ndp2 d2 d1 vdd vdd pmos_slvt l=20n nfin=1
Ndn2 d2 d1 vss vss nmos_slvt l=20n nfin=1
Ndc2 vss d2 vss vss nmos_slvt l=200n nfin=8
Ndp3 nad d2 vdd vdd pmos_slvt l=20n nfin=1
Ndn3 nad d2 vss vss nmos_slvt l=20n nfin=1
Ndc3 vss nad vss vss nmos_slvt l=200n nfin=8
Nr2 rst nad rm vdd pmos_lvt l=20n nfin=2
Nr4 rst nad vss vss nmos_lvt l=20n nfin=1
Cw_d1 d1 vss {wire_c}
.ends
.subckt pfd_open dn vdd vss
Ndp1 d1 dn vdd vdd pmos_slvt l=20n nfin=1
Ndn1 d1 dn vss vss nmos_slvt l=20n nfin=1
Ndn2 d2 d1 vss vss nmos_slvt l=20n nfin=1
.ends
.subckt pfd_two dn vdd vss
Ndp1 d1 dn vdd vdd pmos_slvt l=20n nfin=1
Ndn1 d1 dn vss vss nmos_slvt l=20n nfin=1
Nx1 x dn vss vss nmos_slvt l=20n nfin=1
.ends
.subckt pfd_ring dn vdd vss
Ndp1 d1 dn vdd vdd pmos_slvt l=20n nfin=1
Ndn1 d1 dn vss vss nmos_slvt l=20n nfin=1
Ndp2 dn d1 vdd vdd pmos_slvt l=20n nfin=1
Ndn2 dn d1 vss vss nmos_slvt l=20n nfin=1
.ends
