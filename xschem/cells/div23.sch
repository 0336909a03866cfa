v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: one TSPC 2/3 cell of the mmd (cells 0, 1 and 2; the last cell is mmd_last). 28 transistors.
Function, on each rising edge of clk: o_next = NOR(o, m AND pl) (flop FA, devices NA*); mb_next = NAND(o, mi) (flop FM, NM*); m = NOT mb (NI1, NI2).
o is the cell's output and the next cell's clock: high for one clk period, then low for one (divide by 2) or two (divide by 3).
m is the mod pulse to the previous cell: it rises at the edge that samples o = 1 while mi = 1 and lasts one clk period.
At the edge after m rises the cell holds o low one more period (swallows one clk period) if pl = 1.
pl is the ratio bit p held on a transmission gate (NT1, NT2) that is open while tgn = 1 and tgp = 0. In mmd.sp cells 1 and 2 drive it with
their own mb and m, so p is taken when m rises and held until the swallow is decided one period later; cell 0 drives it with cell 1's
mb and m, which rise one VCO period earlier, so ratio0 is taken one VCO period before the cycle's last edge (mmd.sp gives every point).
Each flop is a positive-edge TSPC flop: a clocked CMOS first stage that holds the logic and is transparent while clk is low,
a precharged second stage (x_y) and a clocked output stage. In FA's first stage the series pull-down is ordered pl (next to fa_x)
above m (next to vss): the node between them is then grounded whenever m is high, so the rise of m just after the sampling edge
cannot share charge up into fa_x. Drawn the other way round, that charge discharged fa_y within the clk-high phase and flipped o.
Sizes: every device is 1 fin, L = 20 nm, LVT. At 1 fin the whole mmd divides exactly at every ratio tried up to 9.0 GHz at ss
(125 C, 0.665 V) and past 13.5 GHz at ff (-40 C, 0.735 V), the highest tried, against the 6.5 and 7.5 GHz that the VCO can reach;
wider devices would only add load on the VCO (cell 0's clk) and power. The longest hold of a dynamic node is a few ns (cell 2 at 3 GHz);
an off LVT fin leaks about 6 nA at ss, 125 C, some tens of mV over that time on the node's 0.5 fF.} -40 -900 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=mi}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=p}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=tgn}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=tgp}
C {opin.sym} -300 -150 0 0 {name=p6 lab=o}
C {opin.sym} -300 -120 0 0 {name=p7 lab=m}
C {opin.sym} -300 -90 0 0 {name=p8 lab=mb}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NA1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fa_n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=o}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 220 0 0 0 {name=NA2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=fa_n2}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=m}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=fa_n1}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 440 0 0 0 {name=NA3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 30 0 0 {name=l9 lab=fa_n2}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=pl}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=fa_n1}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 660 0 0 0 {name=NA4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 30 0 0 {name=l13 lab=fa_x}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=fa_n2}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 880 0 0 0 {name=NA5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=fa_x}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=o}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1100 0 0 0 {name=NA6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=fa_x}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=pl}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=fa_n3}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1320 0 0 0 {name=NA7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 -30 0 0 {name=l25 lab=fa_n3}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=m}
C {lab_pin.sym} 1340 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1540 0 0 0 {name=NA21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 30 0 0 {name=l29 lab=a_y}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1560 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 160 0 0 {name=NA22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=a_y}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=fa_x}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=a_s2}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
C {nfet.sym} 220 160 0 0 {name=NA23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 130 0 0 {name=l37 lab=a_s2}
C {lab_pin.sym} 200 160 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 240 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l40 lab=vss}
C {pfet.sym} 440 160 0 0 {name=NA31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 190 0 0 {name=l41 lab=o}
C {lab_pin.sym} 420 160 0 0 {name=l42 lab=a_y}
C {lab_pin.sym} 460 130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 460 160 0 0 {name=l44 lab=vdd}
C {nfet.sym} 660 160 0 0 {name=NA32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 130 0 0 {name=l45 lab=o}
C {lab_pin.sym} 640 160 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 680 190 0 0 {name=l47 lab=a_s3}
C {lab_pin.sym} 680 160 0 0 {name=l48 lab=vss}
C {nfet.sym} 880 160 0 0 {name=NA33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 130 0 0 {name=l49 lab=a_s3}
C {lab_pin.sym} 860 160 0 0 {name=l50 lab=a_y}
C {lab_pin.sym} 900 190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 900 160 0 0 {name=l52 lab=vss}
C {pfet.sym} 1100 160 0 0 {name=NM1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 190 0 0 {name=l53 lab=fm_n1}
C {lab_pin.sym} 1080 160 0 0 {name=l54 lab=o}
C {lab_pin.sym} 1120 130 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 160 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1320 160 0 0 {name=NM2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 190 0 0 {name=l57 lab=fm_n1}
C {lab_pin.sym} 1300 160 0 0 {name=l58 lab=mi}
C {lab_pin.sym} 1340 130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1340 160 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1540 160 0 0 {name=NM3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 190 0 0 {name=l61 lab=fm_x}
C {lab_pin.sym} 1520 160 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1560 130 0 0 {name=l63 lab=fm_n1}
C {lab_pin.sym} 1560 160 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 320 0 0 {name=NM4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=l65 lab=fm_x}
C {lab_pin.sym} -20 320 0 0 {name=l66 lab=o}
C {lab_pin.sym} 20 350 0 0 {name=l67 lab=fm_n2}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vss}
C {nfet.sym} 220 320 0 0 {name=NM5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 290 0 0 {name=l69 lab=fm_n2}
C {lab_pin.sym} 200 320 0 0 {name=l70 lab=mi}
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
C {nfet.sym} 440 480 0 0 {name=NT1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 450 0 0 {name=l105 lab=pl}
C {lab_pin.sym} 420 480 0 0 {name=l106 lab=tgn}
C {lab_pin.sym} 460 510 0 0 {name=l107 lab=p}
C {lab_pin.sym} 460 480 0 0 {name=l108 lab=vss}
C {pfet.sym} 660 480 0 0 {name=NT2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 510 0 0 {name=l109 lab=pl}
C {lab_pin.sym} 640 480 0 0 {name=l110 lab=tgp}
C {lab_pin.sym} 680 450 0 0 {name=l111 lab=p}
C {lab_pin.sym} 680 480 0 0 {name=l112 lab=vdd}
