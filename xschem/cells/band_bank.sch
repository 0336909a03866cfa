v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_bank: the 3-bit binary switched-capacitor bank on the three stage nodes n1, n2, n3.

Topology. For each bit k and each node: a capacitor of 15 fF times 2^k (times cfac) from the node
to a bottom plate, and an nmos_lvt switch from the bottom plate to vss. The switch gates are the
inverted band bits (inverters N1..N6, 2 fins), so a 0 bit switches its capacitors in: band 000
is the lowest frequency (all 105 fF per node in), band 111 the highest (bank off). band0 is the LSB.
A bit changes the load of all three nodes alike, so the stages stay equal and the duty holds.

Sizes and why.
- Unit 15 fF against about 40 fF of fixed device capacitance per node. The largest step is band 6
  to band 7 (the unit alone, a ratio of 1 + Cu/Cfixed), and it grows at the slow corner where
  cfac is 1.2: the unit is chosen so that this step stays well inside the 1.7 to 1 span of a
  band, keeping the adjacent-band overlap above 20 %, while all 7 units bring band 0 at the
  fast corner (cfac 0.8) below 2.8 GHz at the bottom of the window. Ring bench, all corners at
  -40 and 125 C: band 0 at vc_lo at most 2.52 GHz (ff, -40 C), band 7 at vc_hi at least 7.56 GHz
  (ss, 125 C), adjacent-band overlap at least 32 % (ss, -40 C, bands 6 and 7).
- Switch fins 2 per fF: 30, 60, 120 fins, L 20 nm. On, roughly 5 to 10 kohm a fin at low Vds
  (from the kit's DC curves), so the on-resistance times the capacitor is a few ps, small against
  a stage delay of 13 to 170 ps;
  off, the switch's drain capacitance in series with the capacitor leaves a small residual load,
  counted in the band-7 frequency.
- Bit inverters 2 fins each: the bits are static during a run; an inverter drives at most 360
  switch fins (about 20 fF) and settles within about 0.1 ns.
Simulated: in the ring bench, all 8 codes, at tt, ss and ff, each at -40 and 125 C.
Not simulated: band changes while running, mismatch.} -40 -784 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=n1}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=n2}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=n3}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=band0}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=band1}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=band2}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sw0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=sw0}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=band1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=sw1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=sw1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=band2}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=sw2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=sw2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=band2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=30}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=x1_0}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=sw0}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {nfet.sym} 200 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=60}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=x1_1}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=sw1}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {nfet.sym} 400 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=x1_2}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=sw2}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vss}
C {nfet.sym} 600 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=30}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=x2_0}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=sw0}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
C {nfet.sym} 800 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=60}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=x2_1}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=sw1}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=x2_2}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=sw2}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=30}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=x3_0}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=sw0}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {nfet.sym} 200 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=60}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=x3_1}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=sw1}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=vss}
C {nfet.sym} 400 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=x3_2}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=sw2}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=vss}
C {capa.sym} 0 700 0 0 {name=C1_0 m=1 value=\{15f*cfac\}}
C {lab_pin.sym} 0 670 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 0 730 0 0 {name=l62 lab=x1_0}
C {capa.sym} 200 700 0 0 {name=C1_1 m=1 value=\{30f*cfac\}}
C {lab_pin.sym} 200 670 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 200 730 0 0 {name=l64 lab=x1_1}
C {capa.sym} 400 700 0 0 {name=C1_2 m=1 value=\{60f*cfac\}}
C {lab_pin.sym} 400 670 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 400 730 0 0 {name=l66 lab=x1_2}
C {capa.sym} 600 700 0 0 {name=C2_0 m=1 value=\{15f*cfac\}}
C {lab_pin.sym} 600 670 0 0 {name=l67 lab=n2}
C {lab_pin.sym} 600 730 0 0 {name=l68 lab=x2_0}
C {capa.sym} 800 700 0 0 {name=C2_1 m=1 value=\{30f*cfac\}}
C {lab_pin.sym} 800 670 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 800 730 0 0 {name=l70 lab=x2_1}
C {capa.sym} 1000 700 0 0 {name=C2_2 m=1 value=\{60f*cfac\}}
C {lab_pin.sym} 1000 670 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 1000 730 0 0 {name=l72 lab=x2_2}
C {capa.sym} 0 850 0 0 {name=C3_0 m=1 value=\{15f*cfac\}}
C {lab_pin.sym} 0 820 0 0 {name=l73 lab=n3}
C {lab_pin.sym} 0 880 0 0 {name=l74 lab=x3_0}
C {capa.sym} 200 850 0 0 {name=C3_1 m=1 value=\{30f*cfac\}}
C {lab_pin.sym} 200 820 0 0 {name=l75 lab=n3}
C {lab_pin.sym} 200 880 0 0 {name=l76 lab=x3_1}
C {capa.sym} 400 850 0 0 {name=C3_2 m=1 value=\{60f*cfac\}}
C {lab_pin.sym} 400 820 0 0 {name=l77 lab=n3}
C {lab_pin.sym} 400 880 0 0 {name=l78 lab=x3_2}
