* pfddac: draft
.subckt pfddac ref phi0 phi1 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 vbn vbp vbd cp bb vdd vss
Xpfd ref phi0 phi1 vbd up upb dn0 dn1 bb vdd vss pfd
Xu0 dn0 dn1 k0 vbn cp vdd vss dac_unit
Xu1 dn0 dn1 k1 vbn cp vdd vss dac_unit
Xu2 dn0 dn1 k2 vbn cp vdd vss dac_unit
Xu3 dn0 dn1 k3 vbn cp vdd vss dac_unit
Xu4 dn0 dn1 k4 vbn cp vdd vss dac_unit
Xu5 dn0 dn1 k5 vbn cp vdd vss dac_unit
Xu6 dn0 dn1 k6 vbn cp vdd vss dac_unit
Xu7 dn0 dn1 k7 vbn cp vdd vss dac_unit
Xu8 dn0 dn1 k8 vbn cp vdd vss dac_unit
Xu9 dn0 dn1 k9 vbn cp vdd vss dac_unit
Xu10 dn0 dn1 k10 vbn cp vdd vss dac_unit
Xu11 dn0 dn1 k11 vbn cp vdd vss dac_unit
Xu12 dn0 dn1 k12 vbn cp vdd vss dac_unit
Xu13 dn0 dn1 k13 vbn cp vdd vss dac_unit
Xu14 dn0 dn1 k14 vbn cp vdd vss dac_unit
Xu15 dn0 dn1 k15 vbn cp vdd vss dac_unit
Xup upb vbp cp vdd vss up_src
.ends pfddac
