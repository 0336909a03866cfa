v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_stage: one stage of the three-stage current-starved ring of the vco.

Topology. An LVT inverter (N1 PMOS, N2 NMOS) drives out from in. Its sources, ps and ns, are fed
by two starving paths in parallel on each side:
- floor devices, gate at the opposite rail: N3 (pmos_lvt, gate vss) and N5 (nmos_lvt, gate vdd);
- control devices: N6 (nmos_slvt, gate vctrl) and N4 (pmos_slvt, gate vbp, which the replica in
  vco_bias makes from vctrl, so that the pull-up current follows the pull-down current).
Starving both sides keeps rise and fall alike, so each stage node stays near 50 % duty.
vctrl sees gates only (3 x 25 fins in the ring, 5 in the replica): no DC load on the loop filter.

Sizes and why.
- Light starving. The floors carry about half of the stage current at mid-window, so a band spans
  about 1.7 to 1.8 to 1 in frequency over the 0.20 to 0.50 V control window and the range comes
  from the band bank. This holds the mid-window gain to 4.8 (band 0) to 17 GHz/V (band 7) at tt,
  lowers the sensitivity to noise on vctrl and vbp, and keeps the ring running with vctrl below
  threshold.
- Control devices are SLVT so that the window spans their threshold region into moderate
  inversion. In DC sweeps (Vds 0.35 V, L 40 nm) their current at 0.35 to 0.40 V varies little
  from -40 to 125 C, while at 0.20 V it rises about fourfold from -40 to 125 C and the LVT floors
  fall: the floors hold the bottom of each band, so the frequency at vc_lo moves little with
  temperature and the tuning stays monotonic at both ends of the range.
- L = 40 nm, twice the minimum, on all four starving devices: their current sets the frequency,
  so their flicker noise is the ring's close-in phase noise. The speed cost is paid in fins.
- Fins: N5 18 and N6 25 on the NMOS side; N3 23 and N4 25 on the PMOS side. The PMOS floor is
  1.28 times the NMOS floor because a pmos_lvt fin carries about 0.8 of an nmos_lvt fin; with it
  osc measured 49.2 to 49.7 % duty near 6 GHz at every corner and temperature (no mismatch).
- Inverter devices N1, N2: 256 fins each, L 20 nm, about ten times the starving fins, so the
  inverter adds little resistance to the starving path and the current is set by the starving
  devices.
- Instances, for matching. The kit gives each transistor instance its own threshold offset
  (15 mV sigma, whatever its fins), so a device drawn as one instance carries the whole offset
  and several instances in parallel average theirs. Each device is drawn as several instances of
  the same type and length whose fins add up to the sizes above: N1 and N2 as 4 x 64 fins
  (N1..N1_4, N2..N2_4), N4 and N6 as 5 x 5 (N4..N4_5, N6..N6_5), N3 as 8 + 8 + 7 (N3..N3_3), N5
  as 3 x 6 (N5..N5_3). With nominal devices the split moves nothing: the floors and the bias
  split or not, the duty bench at ss found the same control voltage for 6.0 GHz (0.35797 V) and
  the same nominal duty (48.747 %).
  Measured before the split, duty bench deck at ss, band 7, 6.0 GHz, one instance at +15 mV and
  every other at 0: the first stage (osc in) moved the output duty by +0.56 (N1), -0.68 (N2),
  +0.27 (N3), +0.33 (N4), -0.21 (N5) and -0.44 (N6) points, the other two stages by 0.2 to 0.5
  points a device; with single instances the ring was the larger part of the duty's spread, 1.66
  points (one sigma, 30 seeds, ss) at outbuf's output, 43.99 to 53.95 % at three sigma. With the
  instances, vco_bias's and outbuf's first two stages split too: 0.86 points, 46.63 to 51.82 %
  (ss), 0.65 points, 48.82 to 52.73 % (ff). Their gate and drain capacitance is the fixed part of each node's load (about 40 fF
  per node, inferred from the band 0 to band 7 frequency ratio); being device capacitance, it
  tracks process rather than the capacitor spread, which keeps band 7 high at the slow corner.
- Power: ring and replica draw about 0.35 to 0.65 mW over the window at tt (supply current in a
  development deck of the same circuit). A ring's phase noise falls with its power; this level
  comes from a figure-of-merit estimate for the jitter row, not from a noise simulation, and no
  noise analysis has been run on this cell.
Simulated: in the ring bench (three stages, vco_bias, band_bank and the osc load) at tt, ss and ff,
each at -40 and 125 C; under mismatch in the duty bench (30 seeds, every corner). Not simulated:
noise, layout parasitics beyond wire_c.} -40 -976 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ps}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 2000 100 0 0 {name=N1_2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2020 70 0 0 {name=l25 lab=ps}
C {lab_pin.sym} 1980 100 0 0 {name=l26 lab=in}
C {lab_pin.sym} 2020 130 0 0 {name=l27 lab=out}
C {lab_pin.sym} 2020 100 0 0 {name=l28 lab=vdd}
C {pfet.sym} 2000 200 0 0 {name=N1_3 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2020 170 0 0 {name=l29 lab=ps}
C {lab_pin.sym} 1980 200 0 0 {name=l30 lab=in}
C {lab_pin.sym} 2020 230 0 0 {name=l31 lab=out}
C {lab_pin.sym} 2020 200 0 0 {name=l32 lab=vdd}
C {pfet.sym} 2000 300 0 0 {name=N1_4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=ps}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=in}
C {lab_pin.sym} 2020 330 0 0 {name=l35 lab=out}
C {lab_pin.sym} 2020 300 0 0 {name=l36 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 2200 100 0 0 {name=N2_2 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2220 70 0 0 {name=l37 lab=out}
C {lab_pin.sym} 2180 100 0 0 {name=l38 lab=in}
C {lab_pin.sym} 2220 130 0 0 {name=l39 lab=ns}
C {lab_pin.sym} 2220 100 0 0 {name=l40 lab=vss}
C {nfet.sym} 2200 200 0 0 {name=N2_3 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2220 170 0 0 {name=l41 lab=out}
C {lab_pin.sym} 2180 200 0 0 {name=l42 lab=in}
C {lab_pin.sym} 2220 230 0 0 {name=l43 lab=ns}
C {lab_pin.sym} 2220 200 0 0 {name=l44 lab=vss}
C {nfet.sym} 2200 300 0 0 {name=N2_4 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2220 270 0 0 {name=l45 lab=out}
C {lab_pin.sym} 2180 300 0 0 {name=l46 lab=in}
C {lab_pin.sym} 2220 330 0 0 {name=l47 lab=ns}
C {lab_pin.sym} 2220 300 0 0 {name=l48 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ps}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 2400 100 0 0 {name=N3_2 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2420 70 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2420 130 0 0 {name=l83 lab=ps}
C {lab_pin.sym} 2420 100 0 0 {name=l84 lab=vdd}
C {pfet.sym} 2400 200 0 0 {name=N3_3 model=pmos_lvt l=40n nfin=7}
C {lab_pin.sym} 2420 170 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2420 230 0 0 {name=l87 lab=ps}
C {lab_pin.sym} 2420 200 0 0 {name=l88 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=ps}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {pfet.sym} 2600 100 0 0 {name=N4_2 model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 2620 70 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2580 100 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 2620 130 0 0 {name=l51 lab=ps}
C {lab_pin.sym} 2620 100 0 0 {name=l52 lab=vdd}
C {pfet.sym} 2600 200 0 0 {name=N4_3 model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 2620 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 2620 230 0 0 {name=l55 lab=ps}
C {lab_pin.sym} 2620 200 0 0 {name=l56 lab=vdd}
C {pfet.sym} 2600 300 0 0 {name=N4_4 model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 2620 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2580 300 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2620 330 0 0 {name=l59 lab=ps}
C {lab_pin.sym} 2620 300 0 0 {name=l60 lab=vdd}
C {pfet.sym} 2600 400 0 0 {name=N4_5 model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 2620 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2620 430 0 0 {name=l63 lab=ps}
C {lab_pin.sym} 2620 400 0 0 {name=l64 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 2800 100 0 0 {name=N5_2 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 2820 70 0 0 {name=l89 lab=ns}
C {lab_pin.sym} 2780 100 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2820 130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2820 100 0 0 {name=l92 lab=vss}
C {nfet.sym} 2800 200 0 0 {name=N5_3 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 2820 170 0 0 {name=l93 lab=ns}
C {lab_pin.sym} 2780 200 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2820 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l96 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ns}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 3000 100 0 0 {name=N6_2 model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 3020 70 0 0 {name=l65 lab=ns}
C {lab_pin.sym} 2980 100 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 3020 130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3020 100 0 0 {name=l68 lab=vss}
C {nfet.sym} 3000 200 0 0 {name=N6_3 model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 3020 170 0 0 {name=l69 lab=ns}
C {lab_pin.sym} 2980 200 0 0 {name=l70 lab=vctrl}
C {lab_pin.sym} 3020 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l72 lab=vss}
C {nfet.sym} 3000 300 0 0 {name=N6_4 model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 3020 270 0 0 {name=l73 lab=ns}
C {lab_pin.sym} 2980 300 0 0 {name=l74 lab=vctrl}
C {lab_pin.sym} 3020 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l76 lab=vss}
C {nfet.sym} 3000 400 0 0 {name=N6_5 model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 3020 370 0 0 {name=l77 lab=ns}
C {lab_pin.sym} 2980 400 0 0 {name=l78 lab=vctrl}
C {lab_pin.sym} 3020 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l80 lab=vss}
