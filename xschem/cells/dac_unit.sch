v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_unit: draft} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=dn0}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=dn1}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=k}
C {ipin.sym} -400 -910 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=cp}
C {iopin.sym} -400 -850 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -820 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=80n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=src}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=cp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=dn0}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=dn1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=src}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=kb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=src}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=k}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=kb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=kb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=k}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
