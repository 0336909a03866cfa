v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mmd_negff: the mmd's output flop. 9 transistors. A negative-edge TSPC flop: a first stage transparent while clk is high
(NF1 to NF3), a second stage pre-discharged while clk is high (NF4 to NF6) and an output stage clocked on clk low (NF7 to NF9).
It inverts: q = NOT d at the falling edge of clk. In mmd.sp d is cell 0's mb, so q (div) is cell 0's mod pulse, one VCO period wide,
moved to the VCO's falling edge: div rises half a VCO period plus this flop's delay after the rising edge at which cell 0 ends the cycle.
That puts div's edges near the middle of the VCO period, away from the rising edges on which retime samples it, at a phase set only by
this one flop's delay, whatever the ratio and the delays along the chain. It also moves div half a period after the cycle's last
ratio-taking point (mmd.sp). In the output stage the clocked pmos is next to q, so q is cut off from the inner node while it holds.
Sizes: 1 fin, L = 20 nm, LVT: div drives one retime_ff input (2 gates and wire).} -40 -900 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=d}
C {opin.sym} -300 -240 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NF1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 220 0 0 0 {name=NF2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 440 0 0 0 {name=NF3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 660 0 0 0 {name=NF4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vdd}
C {pfet.sym} 880 0 0 0 {name=NF5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1100 0 0 0 {name=NF6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1320 0 0 0 {name=NF7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 30 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 1340 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1540 0 0 0 {name=NF8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 30 0 0 {name=l29 lab=q}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1560 -30 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 1560 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 160 0 0 {name=NF9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=q}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
