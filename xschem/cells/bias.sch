v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the mirrored bias of the PFD/DAC; icode scales the pump current.

Reference. A beta multiplier in weak inversion inside the cell, no external reference: N1_0-3 (diodes, 1 fin each) and
N2_0-3 (8 fins each) with R1 (36.25 kohm x rfac) in N2's sources, the pmos mirror N3_0-3 / N4_0-3 (1 fin each) forcing
equal currents. Each group is four instances of today's sizes at today's current density, so each instance carries what
the single one did (Iref = n (kT/q) ln 8 / (4 R1) an instance, about 0.47 uA at tt) and vbd, the gates of N3/N4, gives a
1-fin and a 2-fin pmos_lvt of 80 nm the same currents as before (0.470 and 0.940 uA at tt, 0.532 and 1.065 at ss, 0.462 and 0.924 at ff,
drains at vdd/2; the pfd's reset delay and bb's replica are starved from vbd). It is PTAT over R (R1 145 kohm / 4: the
charge deck's settling, docs/failures/model-charge-settling.md). Four instances halve the offset between the two sides,
against 67 mV across R1; the reference still spreads by 20 to 50 % (below), handed to the loop-gain calibration.
Start-up: N5 (pmos, gate vbd, a copy of the reference current) charges node ok (C4, 20 fF x cfac); while ok is low the
inverter N6/N21 holds st high and N7 pulls current from vbd into vn, which starts the loop. Once the reference runs, ok
sits at vdd and st at vss: N7 is off and nothing draws a standing current, whatever the offset between N1 and N2 (check
below). A supply ramp from 0 V starts it (the check's ramp, tt, ss, ff).

icode. vbq, the branches' gate: N22_0-3 (nmos, copies of N1) pull the reference current from N23_0-3 (pmos diodes, 1 fin
each) over R2 (50 kohm x rfac, 200 kohm an instance). The branches are the same 1-fin pmos instance over 200 kohm x rfac
(about 94 mV at tt, 127 mV at ss): N8 (one, always on), N9 (one), N10 (two), N11 (four), N12 (eight), each group's
sources joined over 200 kohm / n. Each branch's current is steered at its drain: N13 to N16 (pmos, gate icn0-3, the
complements of icode0-3 made by the inverters N26 to N33) into vbn when its bit is 1, N34 to N37 (gate icode0-3) to vss
when it is 0; N25 is N8's copy of an on switch. No switch stands in a gate or bias line, and a branch runs at the same
current on or off. The degeneration divides each instance's offset by about 3, which narrows the step's spread at the binary carries (7 to 8:
eight instances against eight) but does not keep its sign on every seed (law, below). The law: Iu = I0 x (icode + 1), I0 about 0.49
uA at tt. vbn: the diode N17_0-3 (the unit's four 1-fin instances over R3 = 20 kohm x rfac, the unit's R1).
vbp: N18_0-15 (four copies of the unit's source over R4 = 5 kohm x rfac) copy four unit currents through N20 (an on copy of
four units' switches, 16 fins) into the pmos diode N19_0-15 over R5 = 6.5 kohm x rfac: sixteen 4-fin pmos_lvt instances of 80
nm, the 64 fins of four of the up source's 16-fin instances cut into sixteen at the same current density (a unit current
per 16 fins), so the mirror's ratio stays a count of fins while the kit's offset, one draw an instance, averages over
sixteen instances instead of four. Measured (benches/dev/pump_match.tcl CORNER DIR -parts 'window mm', the options below,
2026-12-21 10:51 to 11:02 UTC, schematic; other draws than the runs below, since the twelve added instances move every
later draw): the up source against sixteen units, one sigma over the 30 seeds, at icodes 3 / table's / 7: tt 8.16 / 6.73 /
5.83 %, ss 5.78 / 5.24 / 4.14 %, ff 11.37 / 9.53 / 8.16 % (four 16-fin instances: 8.9 / 7.0 / 6.0, 6.2 / 5.5 / 4.2, 12.2 /
9.9 / 8.3 %). What is left is shared about evenly by N18 (sixteen 1-fin instances against the units' 64), N19 and the up
source's sixteen instances (one 1-fin nmos instance spreads some 12 % in current here, a 16-fin pmos instance about as
much): halving it would take four times the instances of each, and N18's count is its current (1-fin units), some 48 uA
more at icode 7; not done.

Decoupling: 400 fF on vbn, 200 fF on vbp, 50 fF on vbd and 50 fF on vbq (x cfac) hold the gates still when the switches
of the units and of the up source move their drains.

Measured (the development driver benches/dev/pump_match.tcl, tclsh benches/dev/pump_match.tcl CORNER DIR -offset 'N1_0 N1_1 N1_2 N1_3' -startup 'N5 N6 N21 N7' -ref N4_0, runs of 2026-12-21 05:27 to 05:49 UTC at tt, ss and ff, schematic with the wire load: 30 fixed seeds (1 to 30), every transistor instance with its own delvtrand of 15 mV sigma, benches/model/mismatch.tcl mismatch::run as the model bench calls it, cp at mid-window). The seeds' mean unit current, one sigma, at icodes 3 / table's / 7: tt 40.7 / 38.5 / 35.9 %,
ss 25.4 / 24.2 / 19.1 %, ff 54.8 / 52.5 / 49.9 % (before 62.2 / 59.4 / 55.0, 48.7 / 48.7 / 40.5, 71.3 / 69.3 / 67.4 %).
The icode law on each of the 30 seeds (the mismatch deck at every icode 0 to 15, the seed's mean unit current): least
step over the seeds and codes -0.54 LSB at tt, +0.09 at ss, -1.41 at ff (the seed's own mean step; before -2.71 at tt,
-1.61 at ss and -3.94 at ff, 34, 18 and 46 steps of 450 falling, the least at the 7 to 8 carry). Nominal unit current (codes deck, cp at mid-window)
within 1.8 % of before at every code at tt and ff; at ss within 2.6 % up to icode 7 but 3.7 % low at 8 and 17 % low at
15: at 0.665 V vbn (the drop across R3 and N17) and the branches' 127 mV leave the branches too little Vsd above icode 7.
Start-up check (the bias alone, +45 and -45 mV of delvtrand on N1_0-3, supply ramp 0 to vdd in 1 us, read at 3 us):
st under 1 uV, N7 at most 10 pA, N5 under 1 pA, the inverter's leakage 0.18 nA at tt, 6.2 nA at ss, 4 pA at ff (0.5 ns largest
step: with 2 ns the ff deck stopped on a small time step at vn of the -45 mV copy); the reference itself at +45 mV runs at
23 % (tt), 44 % (ss) and 3.6 % (ff) of its nominal current. Before: at +45 mV st at 0.46 V and 197 nA from N7 at tt, N5/N6
drawing 1.1 to 1.7 uA. Not met: the reference at 5 % (sixteen instances a group
or more voltage across R1 would be needed). The model bench's codes deck solves every code at ff only by its second
method: source stepping (the die deck's options) fails at ff on this bias at every code (docs/failures/pump-mismatch-spread.md).} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=icode0}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=icode1}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=icode2}
C {ipin.sym} -400 -910 0 0 {name=p4 lab=icode3}
C {opin.sym} -400 -880 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -850 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -820 0 0 {name=p7 lab=vbd}
C {iopin.sym} -400 -790 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p9 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1_0 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=N1_1 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 400 0 0 0 {name=N1_2 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N1_3 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 0 0 0 {name=N2_0 model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vbd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=rs}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=N2_1 model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vbd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N2_2 model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vbd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=rs}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 1400 0 0 0 {name=N2_3 model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vbd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=vn}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=rs}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N3_0 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vbd}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vn}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {pfet.sym} 200 200 0 0 {name=N3_1 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=vbd}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=vn}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=N3_2 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=vbd}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=vn}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=N3_3 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vbd}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=N4_0 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=vbd}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=vbd}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=N4_1 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=vbd}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=vbd}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=N4_2 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=vbd}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vbd}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1400 200 0 0 {name=N4_3 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=vbd}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vbd}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {res.sym} 0 400 0 0 {name=R1 value=\{36.25k*rfac\} m=1}
C {lab_pin.sym} 0 370 0 0 {name=l65 lab=rs}
C {lab_pin.sym} 0 430 0 0 {name=l66 lab=vss}
C {pfet.sym} 200 400 0 0 {name=N5 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l68 lab=vbd}
C {lab_pin.sym} 220 430 0 0 {name=l69 lab=ok}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l72 lab=ok}
C {lab_pin.sym} 420 430 0 0 {name=l73 lab=st}
C {lab_pin.sym} 420 400 0 0 {name=l74 lab=vdd}
C {nfet.sym} 600 400 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l75 lab=st}
C {lab_pin.sym} 580 400 0 0 {name=l76 lab=ok}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l78 lab=vss}
C {nfet.sym} 800 400 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 0 {name=l79 lab=vbd}
C {lab_pin.sym} 780 400 0 0 {name=l80 lab=st}
C {lab_pin.sym} 820 430 0 0 {name=l81 lab=vn}
C {lab_pin.sym} 820 400 0 0 {name=l82 lab=vss}
C {capa.sym} 1000 400 0 0 {name=C4 value=\{20f*cfac\} m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l83 lab=ok}
C {lab_pin.sym} 1000 430 0 0 {name=l84 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=N22_0 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=vbq}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=vn}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=vss}
C {nfet.sym} 1400 400 0 0 {name=N22_1 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 370 0 0 {name=l89 lab=vbq}
C {lab_pin.sym} 1380 400 0 0 {name=l90 lab=vn}
C {lab_pin.sym} 1420 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l92 lab=vss}
C {nfet.sym} 0 600 0 0 {name=N22_2 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l93 lab=vbq}
C {lab_pin.sym} -20 600 0 0 {name=l94 lab=vn}
C {lab_pin.sym} 20 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l96 lab=vss}
C {nfet.sym} 200 600 0 0 {name=N22_3 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l97 lab=vbq}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=vn}
C {lab_pin.sym} 220 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l100 lab=vss}
C {pfet.sym} 400 600 0 0 {name=N23_0 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l101 lab=sq}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=vbq}
C {lab_pin.sym} 420 630 0 0 {name=l103 lab=vbq}
C {lab_pin.sym} 420 600 0 0 {name=l104 lab=vdd}
C {pfet.sym} 600 600 0 0 {name=N23_1 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=sq}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=vbq}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=vbq}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=N23_2 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l109 lab=sq}
C {lab_pin.sym} 780 600 0 0 {name=l110 lab=vbq}
C {lab_pin.sym} 820 630 0 0 {name=l111 lab=vbq}
C {lab_pin.sym} 820 600 0 0 {name=l112 lab=vdd}
C {pfet.sym} 1000 600 0 0 {name=N23_3 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=l113 lab=sq}
C {lab_pin.sym} 980 600 0 0 {name=l114 lab=vbq}
C {lab_pin.sym} 1020 630 0 0 {name=l115 lab=vbq}
C {lab_pin.sym} 1020 600 0 0 {name=l116 lab=vdd}
C {res.sym} 1200 600 0 0 {name=R2 value=\{50k*rfac\} m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l118 lab=sq}
C {pfet.sym} 1400 600 0 0 {name=N8 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 570 0 0 {name=l119 lab=s8}
C {lab_pin.sym} 1380 600 0 0 {name=l120 lab=vbq}
C {lab_pin.sym} 1420 630 0 0 {name=l121 lab=d8}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=vdd}
C {res.sym} 0 800 0 0 {name=R8 value=\{200k*rfac\} m=1}
C {lab_pin.sym} 0 770 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l124 lab=s8}
C {pfet.sym} 200 800 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l125 lab=d8}
C {lab_pin.sym} 180 800 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 220 830 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 220 800 0 0 {name=l128 lab=vdd}
C {pfet.sym} 400 800 0 0 {name=N9_0 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l129 lab=sb0}
C {lab_pin.sym} 380 800 0 0 {name=l130 lab=vbq}
C {lab_pin.sym} 420 830 0 0 {name=l131 lab=db0}
C {lab_pin.sym} 420 800 0 0 {name=l132 lab=vdd}
C {res.sym} 600 800 0 0 {name=R9 value=\{200k*rfac\} m=1}
C {lab_pin.sym} 600 770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 600 830 0 0 {name=l134 lab=sb0}
C {pfet.sym} 800 800 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 770 0 0 {name=l135 lab=db0}
C {lab_pin.sym} 780 800 0 0 {name=l136 lab=icn0}
C {lab_pin.sym} 820 830 0 0 {name=l137 lab=vbn}
C {lab_pin.sym} 820 800 0 0 {name=l138 lab=vdd}
C {pfet.sym} 1000 800 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 770 0 0 {name=l139 lab=db0}
C {lab_pin.sym} 980 800 0 0 {name=l140 lab=icode0}
C {lab_pin.sym} 1020 830 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l142 lab=vdd}
C {pfet.sym} 1200 800 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=icode0}
C {lab_pin.sym} 1220 830 0 0 {name=l145 lab=icn0}
C {lab_pin.sym} 1220 800 0 0 {name=l146 lab=vdd}
C {nfet.sym} 1400 800 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 770 0 0 {name=l147 lab=icn0}
C {lab_pin.sym} 1380 800 0 0 {name=l148 lab=icode0}
C {lab_pin.sym} 1420 830 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l150 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=N10_0 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l151 lab=sb1}
C {lab_pin.sym} -20 1000 0 0 {name=l152 lab=vbq}
C {lab_pin.sym} 20 1030 0 0 {name=l153 lab=db1}
C {lab_pin.sym} 20 1000 0 0 {name=l154 lab=vdd}
C {pfet.sym} 200 1000 0 0 {name=N10_1 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 970 0 0 {name=l155 lab=sb1}
C {lab_pin.sym} 180 1000 0 0 {name=l156 lab=vbq}
C {lab_pin.sym} 220 1030 0 0 {name=l157 lab=db1}
C {lab_pin.sym} 220 1000 0 0 {name=l158 lab=vdd}
C {res.sym} 400 1000 0 0 {name=R10 value=\{100k*rfac\} m=1}
C {lab_pin.sym} 400 970 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 400 1030 0 0 {name=l160 lab=sb1}
C {pfet.sym} 600 1000 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 970 0 0 {name=l161 lab=db1}
C {lab_pin.sym} 580 1000 0 0 {name=l162 lab=icn1}
C {lab_pin.sym} 620 1030 0 0 {name=l163 lab=vbn}
C {lab_pin.sym} 620 1000 0 0 {name=l164 lab=vdd}
C {pfet.sym} 800 1000 0 0 {name=N35 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 970 0 0 {name=l165 lab=db1}
C {lab_pin.sym} 780 1000 0 0 {name=l166 lab=icode1}
C {lab_pin.sym} 820 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l168 lab=vdd}
C {pfet.sym} 1000 1000 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l170 lab=icode1}
C {lab_pin.sym} 1020 1030 0 0 {name=l171 lab=icn1}
C {lab_pin.sym} 1020 1000 0 0 {name=l172 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l173 lab=icn1}
C {lab_pin.sym} 1180 1000 0 0 {name=l174 lab=icode1}
C {lab_pin.sym} 1220 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l176 lab=vss}
C {pfet.sym} 1400 1000 0 0 {name=N11_0 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 970 0 0 {name=l177 lab=sb2}
C {lab_pin.sym} 1380 1000 0 0 {name=l178 lab=vbq}
C {lab_pin.sym} 1420 1030 0 0 {name=l179 lab=db2}
C {lab_pin.sym} 1420 1000 0 0 {name=l180 lab=vdd}
C {pfet.sym} 0 1200 0 0 {name=N11_1 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l181 lab=sb2}
C {lab_pin.sym} -20 1200 0 0 {name=l182 lab=vbq}
C {lab_pin.sym} 20 1230 0 0 {name=l183 lab=db2}
C {lab_pin.sym} 20 1200 0 0 {name=l184 lab=vdd}
C {pfet.sym} 200 1200 0 0 {name=N11_2 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 1170 0 0 {name=l185 lab=sb2}
C {lab_pin.sym} 180 1200 0 0 {name=l186 lab=vbq}
C {lab_pin.sym} 220 1230 0 0 {name=l187 lab=db2}
C {lab_pin.sym} 220 1200 0 0 {name=l188 lab=vdd}
C {pfet.sym} 400 1200 0 0 {name=N11_3 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 1170 0 0 {name=l189 lab=sb2}
C {lab_pin.sym} 380 1200 0 0 {name=l190 lab=vbq}
C {lab_pin.sym} 420 1230 0 0 {name=l191 lab=db2}
C {lab_pin.sym} 420 1200 0 0 {name=l192 lab=vdd}
C {res.sym} 600 1200 0 0 {name=R11 value=\{50k*rfac\} m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 600 1230 0 0 {name=l194 lab=sb2}
C {pfet.sym} 800 1200 0 0 {name=N15 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 1170 0 0 {name=l195 lab=db2}
C {lab_pin.sym} 780 1200 0 0 {name=l196 lab=icn2}
C {lab_pin.sym} 820 1230 0 0 {name=l197 lab=vbn}
C {lab_pin.sym} 820 1200 0 0 {name=l198 lab=vdd}
C {pfet.sym} 1000 1200 0 0 {name=N36 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 1170 0 0 {name=l199 lab=db2}
C {lab_pin.sym} 980 1200 0 0 {name=l200 lab=icode2}
C {lab_pin.sym} 1020 1230 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l202 lab=vdd}
C {pfet.sym} 1200 1200 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l204 lab=icode2}
C {lab_pin.sym} 1220 1230 0 0 {name=l205 lab=icn2}
C {lab_pin.sym} 1220 1200 0 0 {name=l206 lab=vdd}
C {nfet.sym} 1400 1200 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1170 0 0 {name=l207 lab=icn2}
C {lab_pin.sym} 1380 1200 0 0 {name=l208 lab=icode2}
C {lab_pin.sym} 1420 1230 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l210 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=N12_0 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l211 lab=sb3}
C {lab_pin.sym} -20 1400 0 0 {name=l212 lab=vbq}
C {lab_pin.sym} 20 1430 0 0 {name=l213 lab=db3}
C {lab_pin.sym} 20 1400 0 0 {name=l214 lab=vdd}
C {pfet.sym} 200 1400 0 0 {name=N12_1 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 1370 0 0 {name=l215 lab=sb3}
C {lab_pin.sym} 180 1400 0 0 {name=l216 lab=vbq}
C {lab_pin.sym} 220 1430 0 0 {name=l217 lab=db3}
C {lab_pin.sym} 220 1400 0 0 {name=l218 lab=vdd}
C {pfet.sym} 400 1400 0 0 {name=N12_2 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 1370 0 0 {name=l219 lab=sb3}
C {lab_pin.sym} 380 1400 0 0 {name=l220 lab=vbq}
C {lab_pin.sym} 420 1430 0 0 {name=l221 lab=db3}
C {lab_pin.sym} 420 1400 0 0 {name=l222 lab=vdd}
C {pfet.sym} 600 1400 0 0 {name=N12_3 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 1370 0 0 {name=l223 lab=sb3}
C {lab_pin.sym} 580 1400 0 0 {name=l224 lab=vbq}
C {lab_pin.sym} 620 1430 0 0 {name=l225 lab=db3}
C {lab_pin.sym} 620 1400 0 0 {name=l226 lab=vdd}
C {pfet.sym} 800 1400 0 0 {name=N12_4 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 820 1370 0 0 {name=l227 lab=sb3}
C {lab_pin.sym} 780 1400 0 0 {name=l228 lab=vbq}
C {lab_pin.sym} 820 1430 0 0 {name=l229 lab=db3}
C {lab_pin.sym} 820 1400 0 0 {name=l230 lab=vdd}
C {pfet.sym} 1000 1400 0 0 {name=N12_5 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l231 lab=sb3}
C {lab_pin.sym} 980 1400 0 0 {name=l232 lab=vbq}
C {lab_pin.sym} 1020 1430 0 0 {name=l233 lab=db3}
C {lab_pin.sym} 1020 1400 0 0 {name=l234 lab=vdd}
C {pfet.sym} 1200 1400 0 0 {name=N12_6 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1220 1370 0 0 {name=l235 lab=sb3}
C {lab_pin.sym} 1180 1400 0 0 {name=l236 lab=vbq}
C {lab_pin.sym} 1220 1430 0 0 {name=l237 lab=db3}
C {lab_pin.sym} 1220 1400 0 0 {name=l238 lab=vdd}
C {pfet.sym} 1400 1400 0 0 {name=N12_7 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 1370 0 0 {name=l239 lab=sb3}
C {lab_pin.sym} 1380 1400 0 0 {name=l240 lab=vbq}
C {lab_pin.sym} 1420 1430 0 0 {name=l241 lab=db3}
C {lab_pin.sym} 1420 1400 0 0 {name=l242 lab=vdd}
C {res.sym} 0 1600 0 0 {name=R12 value=\{25k*rfac\} m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 0 1630 0 0 {name=l244 lab=sb3}
C {pfet.sym} 200 1600 0 0 {name=N16 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 220 1570 0 0 {name=l245 lab=db3}
C {lab_pin.sym} 180 1600 0 0 {name=l246 lab=icn3}
C {lab_pin.sym} 220 1630 0 0 {name=l247 lab=vbn}
C {lab_pin.sym} 220 1600 0 0 {name=l248 lab=vdd}
C {pfet.sym} 400 1600 0 0 {name=N37 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 1570 0 0 {name=l249 lab=db3}
C {lab_pin.sym} 380 1600 0 0 {name=l250 lab=icode3}
C {lab_pin.sym} 420 1630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l252 lab=vdd}
C {pfet.sym} 600 1600 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1570 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l254 lab=icode3}
C {lab_pin.sym} 620 1630 0 0 {name=l255 lab=icn3}
C {lab_pin.sym} 620 1600 0 0 {name=l256 lab=vdd}
C {nfet.sym} 800 1600 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1570 0 0 {name=l257 lab=icn3}
C {lab_pin.sym} 780 1600 0 0 {name=l258 lab=icode3}
C {lab_pin.sym} 820 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l260 lab=vss}
C {nfet.sym} 1000 1600 0 0 {name=N17_0 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1020 1570 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 980 1600 0 0 {name=l262 lab=vbn}
C {lab_pin.sym} 1020 1630 0 0 {name=l263 lab=n17}
C {lab_pin.sym} 1020 1600 0 0 {name=l264 lab=vss}
C {nfet.sym} 1200 1600 0 0 {name=N17_1 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l265 lab=vbn}
C {lab_pin.sym} 1180 1600 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 1220 1630 0 0 {name=l267 lab=n17}
C {lab_pin.sym} 1220 1600 0 0 {name=l268 lab=vss}
C {nfet.sym} 1400 1600 0 0 {name=N17_2 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 1570 0 0 {name=l269 lab=vbn}
C {lab_pin.sym} 1380 1600 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 1420 1630 0 0 {name=l271 lab=n17}
C {lab_pin.sym} 1420 1600 0 0 {name=l272 lab=vss}
C {nfet.sym} 0 1800 0 0 {name=N17_3 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l273 lab=vbn}
C {lab_pin.sym} -20 1800 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 20 1830 0 0 {name=l275 lab=n17}
C {lab_pin.sym} 20 1800 0 0 {name=l276 lab=vss}
C {res.sym} 200 1800 0 0 {name=R3 value=\{20k*rfac\} m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l277 lab=n17}
C {lab_pin.sym} 200 1830 0 0 {name=l278 lab=vss}
C {nfet.sym} 400 1800 0 0 {name=N18_0 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 1770 0 0 {name=l279 lab=nm}
C {lab_pin.sym} 380 1800 0 0 {name=l280 lab=vbn}
C {lab_pin.sym} 420 1830 0 0 {name=l281 lab=n18}
C {lab_pin.sym} 420 1800 0 0 {name=l282 lab=vss}
C {nfet.sym} 600 1800 0 0 {name=N18_1 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 1770 0 0 {name=l283 lab=nm}
C {lab_pin.sym} 580 1800 0 0 {name=l284 lab=vbn}
C {lab_pin.sym} 620 1830 0 0 {name=l285 lab=n18}
C {lab_pin.sym} 620 1800 0 0 {name=l286 lab=vss}
C {nfet.sym} 800 1800 0 0 {name=N18_2 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 820 1770 0 0 {name=l287 lab=nm}
C {lab_pin.sym} 780 1800 0 0 {name=l288 lab=vbn}
C {lab_pin.sym} 820 1830 0 0 {name=l289 lab=n18}
C {lab_pin.sym} 820 1800 0 0 {name=l290 lab=vss}
C {nfet.sym} 1000 1800 0 0 {name=N18_3 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l291 lab=nm}
C {lab_pin.sym} 980 1800 0 0 {name=l292 lab=vbn}
C {lab_pin.sym} 1020 1830 0 0 {name=l293 lab=n18}
C {lab_pin.sym} 1020 1800 0 0 {name=l294 lab=vss}
C {nfet.sym} 1200 1800 0 0 {name=N18_4 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1220 1770 0 0 {name=l295 lab=nm}
C {lab_pin.sym} 1180 1800 0 0 {name=l296 lab=vbn}
C {lab_pin.sym} 1220 1830 0 0 {name=l297 lab=n18}
C {lab_pin.sym} 1220 1800 0 0 {name=l298 lab=vss}
C {nfet.sym} 1400 1800 0 0 {name=N18_5 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 1770 0 0 {name=l299 lab=nm}
C {lab_pin.sym} 1380 1800 0 0 {name=l300 lab=vbn}
C {lab_pin.sym} 1420 1830 0 0 {name=l301 lab=n18}
C {lab_pin.sym} 1420 1800 0 0 {name=l302 lab=vss}
C {nfet.sym} 0 2000 0 0 {name=N18_6 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l303 lab=nm}
C {lab_pin.sym} -20 2000 0 0 {name=l304 lab=vbn}
C {lab_pin.sym} 20 2030 0 0 {name=l305 lab=n18}
C {lab_pin.sym} 20 2000 0 0 {name=l306 lab=vss}
C {nfet.sym} 200 2000 0 0 {name=N18_7 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 1970 0 0 {name=l307 lab=nm}
C {lab_pin.sym} 180 2000 0 0 {name=l308 lab=vbn}
C {lab_pin.sym} 220 2030 0 0 {name=l309 lab=n18}
C {lab_pin.sym} 220 2000 0 0 {name=l310 lab=vss}
C {nfet.sym} 400 2000 0 0 {name=N18_8 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 1970 0 0 {name=l311 lab=nm}
C {lab_pin.sym} 380 2000 0 0 {name=l312 lab=vbn}
C {lab_pin.sym} 420 2030 0 0 {name=l313 lab=n18}
C {lab_pin.sym} 420 2000 0 0 {name=l314 lab=vss}
C {nfet.sym} 600 2000 0 0 {name=N18_9 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 1970 0 0 {name=l315 lab=nm}
C {lab_pin.sym} 580 2000 0 0 {name=l316 lab=vbn}
C {lab_pin.sym} 620 2030 0 0 {name=l317 lab=n18}
C {lab_pin.sym} 620 2000 0 0 {name=l318 lab=vss}
C {nfet.sym} 800 2000 0 0 {name=N18_10 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 820 1970 0 0 {name=l319 lab=nm}
C {lab_pin.sym} 780 2000 0 0 {name=l320 lab=vbn}
C {lab_pin.sym} 820 2030 0 0 {name=l321 lab=n18}
C {lab_pin.sym} 820 2000 0 0 {name=l322 lab=vss}
C {nfet.sym} 1000 2000 0 0 {name=N18_11 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1020 1970 0 0 {name=l323 lab=nm}
C {lab_pin.sym} 980 2000 0 0 {name=l324 lab=vbn}
C {lab_pin.sym} 1020 2030 0 0 {name=l325 lab=n18}
C {lab_pin.sym} 1020 2000 0 0 {name=l326 lab=vss}
C {nfet.sym} 1200 2000 0 0 {name=N18_12 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1220 1970 0 0 {name=l327 lab=nm}
C {lab_pin.sym} 1180 2000 0 0 {name=l328 lab=vbn}
C {lab_pin.sym} 1220 2030 0 0 {name=l329 lab=n18}
C {lab_pin.sym} 1220 2000 0 0 {name=l330 lab=vss}
C {nfet.sym} 1400 2000 0 0 {name=N18_13 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 1970 0 0 {name=l331 lab=nm}
C {lab_pin.sym} 1380 2000 0 0 {name=l332 lab=vbn}
C {lab_pin.sym} 1420 2030 0 0 {name=l333 lab=n18}
C {lab_pin.sym} 1420 2000 0 0 {name=l334 lab=vss}
C {nfet.sym} 0 2200 0 0 {name=N18_14 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l335 lab=nm}
C {lab_pin.sym} -20 2200 0 0 {name=l336 lab=vbn}
C {lab_pin.sym} 20 2230 0 0 {name=l337 lab=n18}
C {lab_pin.sym} 20 2200 0 0 {name=l338 lab=vss}
C {nfet.sym} 200 2200 0 0 {name=N18_15 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 220 2170 0 0 {name=l339 lab=nm}
C {lab_pin.sym} 180 2200 0 0 {name=l340 lab=vbn}
C {lab_pin.sym} 220 2230 0 0 {name=l341 lab=n18}
C {lab_pin.sym} 220 2200 0 0 {name=l342 lab=vss}
C {res.sym} 400 2200 0 0 {name=R4 value=\{5k*rfac\} m=1}
C {lab_pin.sym} 400 2170 0 0 {name=l343 lab=n18}
C {lab_pin.sym} 400 2230 0 0 {name=l344 lab=vss}
C {nfet.sym} 600 2200 0 0 {name=N20 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 2170 0 0 {name=l345 lab=vbp}
C {lab_pin.sym} 580 2200 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 620 2230 0 0 {name=l347 lab=nm}
C {lab_pin.sym} 620 2200 0 0 {name=l348 lab=vss}
C {pfet.sym} 800 2200 0 0 {name=N19_0 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 820 2170 0 0 {name=l375 lab=pq}
C {lab_pin.sym} 780 2200 0 0 {name=l376 lab=vbp}
C {lab_pin.sym} 820 2230 0 0 {name=l377 lab=vbp}
C {lab_pin.sym} 820 2200 0 0 {name=l378 lab=vdd}
C {pfet.sym} 1000 2200 0 0 {name=N19_1 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1020 2170 0 0 {name=l379 lab=pq}
C {lab_pin.sym} 980 2200 0 0 {name=l380 lab=vbp}
C {lab_pin.sym} 1020 2230 0 0 {name=l381 lab=vbp}
C {lab_pin.sym} 1020 2200 0 0 {name=l382 lab=vdd}
C {pfet.sym} 1200 2200 0 0 {name=N19_2 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1220 2170 0 0 {name=l383 lab=pq}
C {lab_pin.sym} 1180 2200 0 0 {name=l384 lab=vbp}
C {lab_pin.sym} 1220 2230 0 0 {name=l385 lab=vbp}
C {lab_pin.sym} 1220 2200 0 0 {name=l386 lab=vdd}
C {pfet.sym} 1400 2200 0 0 {name=N19_3 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1420 2170 0 0 {name=l387 lab=pq}
C {lab_pin.sym} 1380 2200 0 0 {name=l388 lab=vbp}
C {lab_pin.sym} 1420 2230 0 0 {name=l389 lab=vbp}
C {lab_pin.sym} 1420 2200 0 0 {name=l390 lab=vdd}
C {pfet.sym} 1600 2600 0 0 {name=N19_4 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1620 2570 0 0 {name=l391 lab=pq}
C {lab_pin.sym} 1580 2600 0 0 {name=l392 lab=vbp}
C {lab_pin.sym} 1620 2630 0 0 {name=l393 lab=vbp}
C {lab_pin.sym} 1620 2600 0 0 {name=l394 lab=vdd}
C {pfet.sym} 1800 2600 0 0 {name=N19_5 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1820 2570 0 0 {name=l395 lab=pq}
C {lab_pin.sym} 1780 2600 0 0 {name=l396 lab=vbp}
C {lab_pin.sym} 1820 2630 0 0 {name=l397 lab=vbp}
C {lab_pin.sym} 1820 2600 0 0 {name=l398 lab=vdd}
C {pfet.sym} 2000 2600 0 0 {name=N19_6 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 2020 2570 0 0 {name=l399 lab=pq}
C {lab_pin.sym} 1980 2600 0 0 {name=l400 lab=vbp}
C {lab_pin.sym} 2020 2630 0 0 {name=l401 lab=vbp}
C {lab_pin.sym} 2020 2600 0 0 {name=l402 lab=vdd}
C {pfet.sym} 2200 2600 0 0 {name=N19_7 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 2220 2570 0 0 {name=l403 lab=pq}
C {lab_pin.sym} 2180 2600 0 0 {name=l404 lab=vbp}
C {lab_pin.sym} 2220 2630 0 0 {name=l405 lab=vbp}
C {lab_pin.sym} 2220 2600 0 0 {name=l406 lab=vdd}
C {pfet.sym} 1600 2800 0 0 {name=N19_8 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1620 2770 0 0 {name=l407 lab=pq}
C {lab_pin.sym} 1580 2800 0 0 {name=l408 lab=vbp}
C {lab_pin.sym} 1620 2830 0 0 {name=l409 lab=vbp}
C {lab_pin.sym} 1620 2800 0 0 {name=l410 lab=vdd}
C {pfet.sym} 1800 2800 0 0 {name=N19_9 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1820 2770 0 0 {name=l411 lab=pq}
C {lab_pin.sym} 1780 2800 0 0 {name=l412 lab=vbp}
C {lab_pin.sym} 1820 2830 0 0 {name=l413 lab=vbp}
C {lab_pin.sym} 1820 2800 0 0 {name=l414 lab=vdd}
C {pfet.sym} 2000 2800 0 0 {name=N19_10 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 2020 2770 0 0 {name=l415 lab=pq}
C {lab_pin.sym} 1980 2800 0 0 {name=l416 lab=vbp}
C {lab_pin.sym} 2020 2830 0 0 {name=l417 lab=vbp}
C {lab_pin.sym} 2020 2800 0 0 {name=l418 lab=vdd}
C {pfet.sym} 2200 2800 0 0 {name=N19_11 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 2220 2770 0 0 {name=l419 lab=pq}
C {lab_pin.sym} 2180 2800 0 0 {name=l420 lab=vbp}
C {lab_pin.sym} 2220 2830 0 0 {name=l421 lab=vbp}
C {lab_pin.sym} 2220 2800 0 0 {name=l422 lab=vdd}
C {pfet.sym} 1600 3000 0 0 {name=N19_12 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1620 2970 0 0 {name=l423 lab=pq}
C {lab_pin.sym} 1580 3000 0 0 {name=l424 lab=vbp}
C {lab_pin.sym} 1620 3030 0 0 {name=l425 lab=vbp}
C {lab_pin.sym} 1620 3000 0 0 {name=l426 lab=vdd}
C {pfet.sym} 1800 3000 0 0 {name=N19_13 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1820 2970 0 0 {name=l427 lab=pq}
C {lab_pin.sym} 1780 3000 0 0 {name=l428 lab=vbp}
C {lab_pin.sym} 1820 3030 0 0 {name=l429 lab=vbp}
C {lab_pin.sym} 1820 3000 0 0 {name=l430 lab=vdd}
C {pfet.sym} 2000 3000 0 0 {name=N19_14 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 2020 2970 0 0 {name=l431 lab=pq}
C {lab_pin.sym} 1980 3000 0 0 {name=l432 lab=vbp}
C {lab_pin.sym} 2020 3030 0 0 {name=l433 lab=vbp}
C {lab_pin.sym} 2020 3000 0 0 {name=l434 lab=vdd}
C {pfet.sym} 2200 3000 0 0 {name=N19_15 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 2220 2970 0 0 {name=l435 lab=pq}
C {lab_pin.sym} 2180 3000 0 0 {name=l436 lab=vbp}
C {lab_pin.sym} 2220 3030 0 0 {name=l437 lab=vbp}
C {lab_pin.sym} 2220 3000 0 0 {name=l438 lab=vdd}
C {res.sym} 0 2400 0 0 {name=R5 value=\{6.5k*rfac\} m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 0 2430 0 0 {name=l366 lab=pq}
C {capa.sym} 200 2400 0 0 {name=C1 value=\{400f*cfac\} m=1}
C {lab_pin.sym} 200 2370 0 0 {name=l367 lab=vbn}
C {lab_pin.sym} 200 2430 0 0 {name=l368 lab=vss}
C {capa.sym} 400 2400 0 0 {name=C2 value=\{200f*cfac\} m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l369 lab=vbp}
C {lab_pin.sym} 400 2430 0 0 {name=l370 lab=vdd}
C {capa.sym} 600 2400 0 0 {name=C3 value=\{50f*cfac\} m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l371 lab=vbd}
C {lab_pin.sym} 600 2430 0 0 {name=l372 lab=vdd}
C {capa.sym} 800 2400 0 0 {name=C5 value=\{50f*cfac\} m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l373 lab=vbq}
C {lab_pin.sym} 800 2430 0 0 {name=l374 lab=vdd}
