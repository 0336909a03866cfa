v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the mirrored bias of the PFD/DAC; icode scales the pump current.

Reference. A beta multiplier in weak inversion inside the cell, no external reference: N1
(diode, 1 fin) and N2 (8 fins) with R1 in N2's source, the pmos mirror N3/N4 forcing equal
currents. Then Iref = n (kT/q) ln 8 / R1, about 0.47 uA at tt with R1 = 145 kohm x rfac (not 140:
once the model bench's charge deck settled before it measured, docs/failures/model-charge-settling.md,
it read the unit current about 3 % higher than before and bw_max at 8.03 MHz at tt, run of
2026-12-19 13:29 UTC; 145 kohm lowers every pump current by 3.5 %). It is
PTAT over R: at ss (125 C, R x1.2) it rises about 10 %, at ff (-40 C, R x0.8) it stays within
1 % of tt; R alone x0.8 or x1.2 moves it by 1/0.8 or 1/1.2. Since the loop filter's resistor
moves with the same rfac, the product of pump current and filter resistance then moves only with
absolute temperature. Start-up: N5 (a weak 200 nm pmos) and N6 sense N1's gate vn; while it is
low, st is high and N7 pulls current from vbd into vn, which starts the loop; in operation st is
near vss and N7 is off. A supply ramp from 0 V starts it at tt, ss and ff.

icode. Five pmos branches mirror the reference (80 nm, 1, 1, 2, 4, 8 fins: N8 always on, N9 to
N12 switched by icode0 to icode3 through the nmos switches N13 to N16, sized with their branch)
into the nmos diode N17 (80 nm, 2 fins, the unit's size), which sets vbn. The law:
Iu = I0 x (icode + 1), I0 about 0.49 uA at tt, so icode = 7 gives about 3.9 uA at mid-window and
icode = 15 about 7.6 uA (the step falls by about 7 % from code 0 to 15 as the branches lose Vsd).
vbp: N18, the unit's size, copies Iu into the pmos diode N19 (80 nm, 16 fins, one sixteenth of
the up source's fins per unit); N20, an always-on copy of the unit's switch, holds N18's Vds
near a unit's so that up and down track.

vbd is the reference's pmos gate, unaffected by icode: the pfd mirrors it for its reset delay.

Decoupling: 400 fF on vbn, 200 fF on vbp and 50 fF on vbd (x cfac) hold the gates still when
the switches of the units and of the up source move their drains. vbn's is the largest: with
100 fF, vbn moved 2.6 mV in a comparison and the charge bent by 0.06 fC (6 % of a step of k)
across k = 0 to 16; with 400 fF the bend is 0.018 fC.

Simulated: operating point, supply-ramp start-up and the icode law at tt; the pump window and
the currents at tt, ss and ff. Noise: benches/model/noise.tcl (the jitter estimate).

Mismatch (the model bench, benches/model/mismatch.tcl, runs signoff sim ... model of 2026-12-19 at tt 06:28, ss 06:46 and ff 07:10 UTC: 30 fixed seeds, every transistor instance of the bias, the sixteen units and the up source with its own delvtrand of 15 mV sigma, the currents at mid-window at the table's icode): the seeds' mean unit current spreads 59.0 % (one sigma) at tt, 48.2 % at ss and 69.1 % at ff: the 68 mV across R1 against the offset between N1 and N2, two single instances in weak inversion (about 21 mV of sigma between them), and the single diodes N17 and N19. The pump current, and with it the loop's bandwidth, moves as much from die to die; the rows' bandwidth is nominal. Not resized: N1 and N2 as several instances each (their ratio kept), more voltage across R1, or a reference of its own, remain to be done.} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=icode0}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=icode1}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=icode2}
C {ipin.sym} -400 -910 0 0 {name=p4 lab=icode3}
C {opin.sym} -400 -880 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -850 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -820 0 0 {name=p7 lab=vbd}
C {iopin.sym} -400 -790 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p9 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vbd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vbd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=N4 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vbd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vbd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=st}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=st}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vbd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=st}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vn}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=N8 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=vbd}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=N9 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vbd}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=b0}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {pfet.sym} 200 200 0 0 {name=N10 model=pmos_lvt l=80n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=vbd}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=N11 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=vbd}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=b2}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=N12 model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vbd}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=b3}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=icode0}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=b0}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=icode1}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=b1}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=icode2}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=b2}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {nfet.sym} 1400 200 0 0 {name=N16 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=icode3}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=b3}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt l=80n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {nfet.sym} 200 400 0 0 {name=N18 model=nmos_lvt l=80n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=nm}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vss}
C {nfet.sym} 400 400 0 0 {name=N20 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=nm}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {pfet.sym} 600 400 0 0 {name=N19 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
C {res.sym} 800 400 0 0 {name=R1 value=\{145k*rfac\} m=1}
C {lab_pin.sym} 800 370 0 0 {name=l81 lab=rs}
C {lab_pin.sym} 800 430 0 0 {name=l82 lab=vss}
C {capa.sym} 1000 400 0 0 {name=C1 value=\{400f*cfac\} m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 1000 430 0 0 {name=l84 lab=vss}
C {capa.sym} 1200 400 0 0 {name=C2 value=\{200f*cfac\} m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 1200 430 0 0 {name=l86 lab=vdd}
C {capa.sym} 1400 400 0 0 {name=C3 value=\{50f*cfac\} m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l87 lab=vbd}
C {lab_pin.sym} 1400 430 0 0 {name=l88 lab=vdd}
