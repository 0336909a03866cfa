v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mmd_last: the last 2/3 cell of the mmd (cell 3) with the range extension. 30 transistors.
Function, on each rising edge of clk (cell 2's output): a_next = NOT(r4 AND (a OR (m AND pl))) (flop FA, NA*); mb_next = NOT a (FM, NM*);
m = NOT mb; ab = NOT a. mi of this cell is tied high, so m is a delayed by one clk period.
r4 = 1 (ratios 16 to 31): a 2/3 cell as div23, dividing its clock by 2, or by 3 when pl (ratio3) = 1.
r4 = 0 (ratios 8 to 15): a is held high at every edge, so m stays high and cell 2 sees its mod input always active: the chain
ends at cell 2. Holding a high rather than letting the cell run (or ORing NOT r4 into cell 2's mod input) keeps the cell in the state
that it has just before its end-of-cycle edge. When r4 returns to 1 the next edge is that edge, so the first cycle after the change
already has the right length (a free-running cell would come back in a random half of its cycle, and the first cycle could be 8 short).
r4 reaches only this cell's first stage, so it is read at this cell's clock edges only, which come 7 VCO periods before the cycle's
last edge (mmd.sp), and never mid-cycle by cell 2.
pl is ratio3 held on a transmission gate (NT1, NT2) open while a = 1: ratio3 is taken when a falls at the end-of-cycle edge, and held
through the next edge, at which the swallow is decided. (The gate of div23 is driven by m, which stays high for ratios 8 to 15 here.)
First-stage pull-down ordered r4, then pl above m, for the charge-sharing reason given in div23.
Sizes: all 1 fin, L = 20 nm, LVT: the cell runs at an eighth of the VCO rate at most.} -40 -900 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=p}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=r4}
C {opin.sym} -300 -210 0 0 {name=p4 lab=m}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NA1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fa_n2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=r4}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 220 0 0 0 {name=NA2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=fa_n1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 440 0 0 0 {name=NA3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 30 0 0 {name=l9 lab=fa_n2}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=fa_n1}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 660 0 0 0 {name=NA4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 30 0 0 {name=l13 lab=fa_n2}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=pl}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=fa_n1}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vdd}
C {pfet.sym} 880 0 0 0 {name=NA5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 30 0 0 {name=l17 lab=fa_x}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=fa_n2}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1100 0 0 0 {name=NA12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=fa_x}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=r4}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=fa_n3}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1320 0 0 0 {name=NA13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 -30 0 0 {name=l25 lab=fa_n3}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1340 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 1540 0 0 0 {name=NA14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l29 lab=fa_n3}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=pl}
C {lab_pin.sym} 1560 30 0 0 {name=l31 lab=fa_n6}
C {lab_pin.sym} 1560 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 160 0 0 {name=NA15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=fa_n6}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=m}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
C {pfet.sym} 220 160 0 0 {name=NA21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 190 0 0 {name=l37 lab=a_y}
C {lab_pin.sym} 200 160 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 240 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=l40 lab=vdd}
C {nfet.sym} 440 160 0 0 {name=NA22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 130 0 0 {name=l41 lab=a_y}
C {lab_pin.sym} 420 160 0 0 {name=l42 lab=fa_x}
C {lab_pin.sym} 460 190 0 0 {name=l43 lab=a_s2}
C {lab_pin.sym} 460 160 0 0 {name=l44 lab=vss}
C {nfet.sym} 660 160 0 0 {name=NA23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 130 0 0 {name=l45 lab=a_s2}
C {lab_pin.sym} 640 160 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 680 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 680 160 0 0 {name=l48 lab=vss}
C {pfet.sym} 880 160 0 0 {name=NA31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 190 0 0 {name=l49 lab=a}
C {lab_pin.sym} 860 160 0 0 {name=l50 lab=a_y}
C {lab_pin.sym} 900 130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 900 160 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1100 160 0 0 {name=NA32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 130 0 0 {name=l53 lab=a}
C {lab_pin.sym} 1080 160 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1120 190 0 0 {name=l55 lab=a_s3}
C {lab_pin.sym} 1120 160 0 0 {name=l56 lab=vss}
C {nfet.sym} 1320 160 0 0 {name=NA33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 130 0 0 {name=l57 lab=a_s3}
C {lab_pin.sym} 1300 160 0 0 {name=l58 lab=a_y}
C {lab_pin.sym} 1340 190 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1340 160 0 0 {name=l60 lab=vss}
C {pfet.sym} 1540 160 0 0 {name=NM1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 190 0 0 {name=l61 lab=fm_n1}
C {lab_pin.sym} 1520 160 0 0 {name=l62 lab=a}
C {lab_pin.sym} 1560 130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1560 160 0 0 {name=l64 lab=vdd}
C {pfet.sym} 0 320 0 0 {name=NM2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 350 0 0 {name=l65 lab=fm_x}
C {lab_pin.sym} -20 320 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 20 290 0 0 {name=l67 lab=fm_n1}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vdd}
C {nfet.sym} 220 320 0 0 {name=NM3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 290 0 0 {name=l69 lab=fm_x}
C {lab_pin.sym} 200 320 0 0 {name=l70 lab=a}
C {lab_pin.sym} 240 350 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 240 320 0 0 {name=l72 lab=vss}
C {pfet.sym} 440 320 0 0 {name=NM21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 350 0 0 {name=l73 lab=m_y}
C {lab_pin.sym} 420 320 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 460 290 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 460 320 0 0 {name=l76 lab=vdd}
C {nfet.sym} 660 320 0 0 {name=NM22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 290 0 0 {name=l77 lab=m_y}
C {lab_pin.sym} 640 320 0 0 {name=l78 lab=fm_x}
C {lab_pin.sym} 680 350 0 0 {name=l79 lab=m_s2}
C {lab_pin.sym} 680 320 0 0 {name=l80 lab=vss}
C {nfet.sym} 880 320 0 0 {name=NM23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 290 0 0 {name=l81 lab=m_s2}
C {lab_pin.sym} 860 320 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 900 350 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 900 320 0 0 {name=l84 lab=vss}
C {pfet.sym} 1100 320 0 0 {name=NM31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 350 0 0 {name=l85 lab=mb}
C {lab_pin.sym} 1080 320 0 0 {name=l86 lab=m_y}
C {lab_pin.sym} 1120 290 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1120 320 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1320 320 0 0 {name=NM32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 290 0 0 {name=l89 lab=mb}
C {lab_pin.sym} 1300 320 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1340 350 0 0 {name=l91 lab=m_s3}
C {lab_pin.sym} 1340 320 0 0 {name=l92 lab=vss}
C {nfet.sym} 1540 320 0 0 {name=NM33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 290 0 0 {name=l93 lab=m_s3}
C {lab_pin.sym} 1520 320 0 0 {name=l94 lab=m_y}
C {lab_pin.sym} 1560 350 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1560 320 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 480 0 0 {name=NI1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 510 0 0 {name=l97 lab=m}
C {lab_pin.sym} -20 480 0 0 {name=l98 lab=mb}
C {lab_pin.sym} 20 450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l100 lab=vdd}
C {nfet.sym} 220 480 0 0 {name=NI2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 450 0 0 {name=l101 lab=m}
C {lab_pin.sym} 200 480 0 0 {name=l102 lab=mb}
C {lab_pin.sym} 240 510 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 240 480 0 0 {name=l104 lab=vss}
C {pfet.sym} 440 480 0 0 {name=NI3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 510 0 0 {name=l105 lab=ab}
C {lab_pin.sym} 420 480 0 0 {name=l106 lab=a}
C {lab_pin.sym} 460 450 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 460 480 0 0 {name=l108 lab=vdd}
C {nfet.sym} 660 480 0 0 {name=NI4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 450 0 0 {name=l109 lab=ab}
C {lab_pin.sym} 640 480 0 0 {name=l110 lab=a}
C {lab_pin.sym} 680 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 680 480 0 0 {name=l112 lab=vss}
C {nfet.sym} 880 480 0 0 {name=NT1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 450 0 0 {name=l113 lab=pl}
C {lab_pin.sym} 860 480 0 0 {name=l114 lab=a}
C {lab_pin.sym} 900 510 0 0 {name=l115 lab=p}
C {lab_pin.sym} 900 480 0 0 {name=l116 lab=vss}
C {pfet.sym} 1100 480 0 0 {name=NT2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 510 0 0 {name=l117 lab=pl}
C {lab_pin.sym} 1080 480 0 0 {name=l118 lab=ab}
C {lab_pin.sym} 1120 450 0 0 {name=l119 lab=p}
C {lab_pin.sym} 1120 480 0 0 {name=l120 lab=vdd}
