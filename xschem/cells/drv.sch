v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv: the buffer through which each output bit of the logic reaches the analog core.
Two LVT inverters: a 1-fin first stage, so the bridge that stands for the logic's output
register sees one small gate, and a 2-fin second stage that drives a core input (a few
gates and 0.3 fF of wire) with edges near 10 ps. Non-inverting, so a bit keeps its sense.} -40 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 200 -100 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=out}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
