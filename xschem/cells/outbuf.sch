v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: the output buffer from the ring's osc node to the tile's clock root (25 fF).

Topology. Four LVT inverters in a chain, tapered by about 3: an even count, so out is osc in
phase and the rise and fall skews of alternate stages largely cancel in the duty cycle.

Sizes and why (NMOS / PMOS fins, L 20 nm).
- Stage 1, 8 / 8, drawn as eight instances of 1 / 1 (N1..N1_8, N2..N2_8): the stage that reads
  the ring's slow edges, so the one whose threshold offset moves the duty most (see Matching).
  Its 16 gate fins load osc lightly against the node's own capacitance: the duty bench's
  control voltage for 6.0 GHz at ss rose from 0.35471 to 0.35797 V against the 2 / 2 first cut.
- Stage 2, 6 / 6, drawn as three instances of 2 / 2 (N3..N3_3, N4..N4_3); stage 3, 16 / 19;
  stage 4, 40 / 48. Fan-out about 3 per stage, ending in an
  effective fan-out of about 4 into the 25 fF clock root. Stages 3 and 4 have PMOS 1.2 times NMOS,
  because a pmos_lvt fin carries about 0.84 of an nmos_lvt fin at full gate drive, so their rise
  and fall times match. Stage 1 (2 / 2) switches below vdd/2 on the ring's slow edges (20-80 %
  in about 35 to 40 ps) and so lengthens out's high time; stage 2, with equal fins, takes about
  one point of duty back (with 6 / 7 out measured 50.1 to 51.7 % over the corners; with 6 / 5, 48.0 to 50.4 % at the
  three corners tried).
Measured with the ring, band_bank and vco_bias near 6 GHz (band 6 or 7), the stand-in osc loads,
out into 25 fF, at tt, ss and ff, each at -40 and 125 C: duty at out 49.2 % (ss, 125 C) to
51.1 % (ff, -40 C); 20-80 % edges 6.1 ps (ff, -40 C) to 13.3 ps (ss, 125 C), full swing.
(Those figures are of the first cut, stage 1 at 2 / 2 as single instances.)
Matching. The kit gives each transistor instance its own threshold offset (15 mV sigma, whatever
its fins): instances average offsets, fins do not. Measured with the first cut (stages 1 and 2
as single instances), duty bench deck at ss, band 7, 6.0 GHz, one instance at +15 mV: stage 1
moved the duty at out by -0.87 (N1) and +1.03 (N2) points, stage 2 by +0.33 and -0.35, stages 3
and 4 by about 0.25 a device; at tt stage 1 by -0.78 and +0.85. Stage 1 at 2 / 2 was thus the
largest single part of the duty's spread. Eight instances in stage 1 and three in stage 2 cut
their share of the variance eight and three times. Duty bench, 30 seeds, with the ring's and
vco_bias's instances split too: at ss 49.22 % mean, 0.86 points sigma, 46.63 to 51.82 % at three
sigma; at ff 50.78 %, 0.65, 48.82 to 52.73 %.} -40 -720 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 2000 100 0 0 {name=N1_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1980 100 0 0 {name=l34 lab=in}
C {lab_pin.sym} 2020 130 0 0 {name=l35 lab=a}
C {lab_pin.sym} 2020 100 0 0 {name=l36 lab=vdd}
C {pfet.sym} 2000 200 0 0 {name=N1_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=in}
C {lab_pin.sym} 2020 230 0 0 {name=l39 lab=a}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=vdd}
C {pfet.sym} 2000 300 0 0 {name=N1_4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=in}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=a}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vdd}
C {pfet.sym} 2000 400 0 0 {name=N1_5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=in}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=a}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vdd}
C {pfet.sym} 2000 500 0 0 {name=N1_6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 500 0 0 {name=l50 lab=in}
C {lab_pin.sym} 2020 530 0 0 {name=l51 lab=a}
C {lab_pin.sym} 2020 500 0 0 {name=l52 lab=vdd}
C {pfet.sym} 2000 600 0 0 {name=N1_7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=in}
C {lab_pin.sym} 2020 630 0 0 {name=l55 lab=a}
C {lab_pin.sym} 2020 600 0 0 {name=l56 lab=vdd}
C {pfet.sym} 2000 700 0 0 {name=N1_8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 670 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l58 lab=in}
C {lab_pin.sym} 2020 730 0 0 {name=l59 lab=a}
C {lab_pin.sym} 2020 700 0 0 {name=l60 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 2200 100 0 0 {name=N2_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 70 0 0 {name=l61 lab=a}
C {lab_pin.sym} 2180 100 0 0 {name=l62 lab=in}
C {lab_pin.sym} 2220 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=l64 lab=vss}
C {nfet.sym} 2200 200 0 0 {name=N2_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 170 0 0 {name=l65 lab=a}
C {lab_pin.sym} 2180 200 0 0 {name=l66 lab=in}
C {lab_pin.sym} 2220 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l68 lab=vss}
C {nfet.sym} 2200 300 0 0 {name=N2_4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 270 0 0 {name=l69 lab=a}
C {lab_pin.sym} 2180 300 0 0 {name=l70 lab=in}
C {lab_pin.sym} 2220 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l72 lab=vss}
C {nfet.sym} 2200 400 0 0 {name=N2_5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 370 0 0 {name=l73 lab=a}
C {lab_pin.sym} 2180 400 0 0 {name=l74 lab=in}
C {lab_pin.sym} 2220 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l76 lab=vss}
C {nfet.sym} 2200 500 0 0 {name=N2_6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 470 0 0 {name=l77 lab=a}
C {lab_pin.sym} 2180 500 0 0 {name=l78 lab=in}
C {lab_pin.sym} 2220 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2220 500 0 0 {name=l80 lab=vss}
C {nfet.sym} 2200 600 0 0 {name=N2_7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 570 0 0 {name=l81 lab=a}
C {lab_pin.sym} 2180 600 0 0 {name=l82 lab=in}
C {lab_pin.sym} 2220 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l84 lab=vss}
C {nfet.sym} 2200 700 0 0 {name=N2_8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 670 0 0 {name=l85 lab=a}
C {lab_pin.sym} 2180 700 0 0 {name=l86 lab=in}
C {lab_pin.sym} 2220 730 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l88 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 2400 100 0 0 {name=N3_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 70 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l90 lab=a}
C {lab_pin.sym} 2420 130 0 0 {name=l91 lab=b}
C {lab_pin.sym} 2420 100 0 0 {name=l92 lab=vdd}
C {pfet.sym} 2400 200 0 0 {name=N3_3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l94 lab=a}
C {lab_pin.sym} 2420 230 0 0 {name=l95 lab=b}
C {lab_pin.sym} 2420 200 0 0 {name=l96 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 2600 100 0 0 {name=N4_2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 70 0 0 {name=l97 lab=b}
C {lab_pin.sym} 2580 100 0 0 {name=l98 lab=a}
C {lab_pin.sym} 2620 130 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2620 100 0 0 {name=l100 lab=vss}
C {nfet.sym} 2600 200 0 0 {name=N4_3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 170 0 0 {name=l101 lab=b}
C {lab_pin.sym} 2580 200 0 0 {name=l102 lab=a}
C {lab_pin.sym} 2620 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l104 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=19}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=c}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=c}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=c}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=out}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=c}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
