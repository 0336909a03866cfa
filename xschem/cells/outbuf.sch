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
- Stage 1, 2 / 2: the same gate as the other loads on osc (a divider cell and two retime flops),
  so the ring's osc node is loaded by a few fF against about 50 fF of its own.
- Stage 2, 6 / 6; stage 3, 16 / 19; stage 4, 40 / 48. Fan-out about 3 per stage, ending in an
  effective fan-out of about 4 into the 25 fF clock root. Stages 3 and 4 have PMOS 1.2 times NMOS,
  because a pmos_lvt fin carries about 0.84 of an nmos_lvt fin at full gate drive, so their rise
  and fall times match. Stage 1 (2 / 2) switches below vdd/2 on the ring's slow edges (20-80 %
  in about 35 to 40 ps) and so lengthens out's high time; stage 2, with equal fins, takes about
  one point of duty back (with 6 / 7 out measured 50.1 to 51.7 % over the corners; with 6 / 5, 48.0 to 50.4 % at the
  three corners tried).
Measured with the ring, band_bank and vco_bias near 6 GHz (band 6 or 7), the stand-in osc loads,
out into 25 fF, at tt, ss and ff, each at -40 and 125 C: duty at out 49.2 % (ss, 125 C) to
51.1 % (ff, -40 C); 20-80 % edges 6.1 ps (ff, -40 C) to 13.3 ps (ss, 125 C), full swing.
No mismatch: the duty row (15 mV threshold mismatch, 3 sigma) has its own bench and is not
measured here. The duty at out moves about 3 points for one PMOS fin in stage 1, so the first
stage's threshold is the part most sensitive to mismatch.} -40 -720 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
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
