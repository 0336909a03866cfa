v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retime_ff: a VCO-clocked flop of the retimer. 11 transistors. A positive-edge TSPC flop (NR1 to NR3 a clocked inverter,
transparent while clk is low; NR21 to NR23 a precharged stage; NR31 to NR33 a clocked output stage, qb = NOT d at the rising edge)
and an output inverter (NR12, NR13), so q = d at the rising edge of clk, non-inverting.
Sizes: the flop is 1 fin, L = 20 nm, LVT (it has a whole VCO period to resolve: its d comes from a flop launched on the other clock
edge, half a period away). The output inverter is 2 fins: it drives phi0 or phi1 into four PFD/DAC gates, the logic's input bridge
and, for phi0, the second retime flop, with edges near 10 ps.} -40 -900 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=d}
C {opin.sym} -300 -240 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NR1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 220 0 0 0 {name=NR2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 440 0 0 0 {name=NR3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 660 0 0 0 {name=NR21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 30 0 0 {name=l13 lab=r_y}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 880 0 0 0 {name=NR22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=r_y}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=r_s2}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1100 0 0 0 {name=NR23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=r_s2}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1320 0 0 0 {name=NR31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 30 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=r_y}
C {lab_pin.sym} 1340 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1540 0 0 0 {name=NR32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1560 30 0 0 {name=l31 lab=r_s3}
C {lab_pin.sym} 1560 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 160 0 0 {name=NR33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=r_s3}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=r_y}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
C {pfet.sym} 220 160 0 0 {name=NR12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 190 0 0 {name=l37 lab=q}
C {lab_pin.sym} 200 160 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 240 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=l40 lab=vdd}
C {nfet.sym} 440 160 0 0 {name=NR13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 130 0 0 {name=l41 lab=q}
C {lab_pin.sym} 420 160 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 460 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l44 lab=vss}
