v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up_src: draft} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=upb}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -940 0 0 {name=p3 lab=cp}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=80n nfin=250}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=drn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=drn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=upb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=cp}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
