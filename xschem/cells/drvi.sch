v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drvi: the inverter through which each output bit of the logic reaches the analog core in the
loop deck. The logic's output register presents the complement of each bit (its Q-bar), so one
inverter restores the bit's sense: half the transistors of the two-stage drv buffer, which the
loop's run time rewards (each transistor costs about 20 us of processor time a time point).
A 2-fin LVT inverter drives a core input (a few gates and 0.3 fF of wire) with edges near 10 ps.} -40 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
