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
  devices. Their gate and drain capacitance is the fixed part of each node's load (about 40 fF
  per node, inferred from the band 0 to band 7 frequency ratio); being device capacitance, it
  tracks process rather than the capacitor spread, which keeps band 7 high at the slow corner.
- Power: ring and replica draw about 0.35 to 0.65 mW over the window at tt (supply current in a
  development deck of the same circuit). A ring's phase noise falls with its power; this level
  comes from a figure-of-merit estimate for the jitter row, not from a noise simulation, and no
  noise analysis has been run on this cell.
Simulated: in the ring bench (three stages, vco_bias, band_bank and the osc load) at tt, ss and ff,
each at -40 and 125 C. Not simulated: mismatch, noise, layout parasitics beyond wire_c.} -40 -976 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ps}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=23}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ps}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=25}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=ps}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt l=40n nfin=18}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_slvt l=40n nfin=25}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ns}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
