v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_unit: one of the sixteen down-current unit elements of the PFD/DAC.

Topology. N1 is the unit current source, an nmos_lvt of 80 nm and 2 fins whose gate is vbn from
the bias; it mirrors the bias's diode N17, which has the same size, so Iu is the bias's unit
current (about 3.9 uA at icode = 7, tt). Three nmos switches connect it to cp: N2 (gate dn0) from
cp to node mid, then from mid to the source's drain src either N3 (gate dn1) or N4 (gate kb, the
complement of k made by the inverter N5/N6). The unit conducts while dn0 and (dn1 or not k).
The pfd makes dn0 high from phi0 to ref and dn1 high from phi1 to ref, so dn1 lies inside dn0:
a unit with k = 0 conducts from phi0 to ref, a unit with k = 1 from phi1 to ref. k is static
through the comparison (it changes on the falling edge of the reference), so the edges that time
every unit are the two global lines dn0 and dn1, made by two equal gates with equal loads; no
gate of the unit's own stands in the timing path, and the charge is the same affine function of k
in every unit. Moving a unit from phi0 to phi1 removes Iu x Tv (Meninger, Low Phase Noise, High
Bandwidth Frequency Synthesis Techniques, 4.1.1).

Sizes. N1: 80 nm (four times the minimum) for lower flicker noise and higher output resistance;
2 fins keep it near weak inversion (Vgs about 0.34 V) so that it stays within 10 % down to about
0.15 V across it, which sets the low end of the control window (0.16 V tt, 0.19 V ss). The
switches are 4 fins of 20 nm: below about 0.35 V on cp they are in triode and drop under 10 mV
each at 4 uA; above it the upper ones saturate and act as a cascode, which raises the unit's
output resistance. The k inverter is 1 fin: it switches 2 ns before it is used.

The internal nodes. dn0 falls at the ref edge and opens N2 first for every unit; dn1 stays high
until the reset, so N3 stays closed a while and N1 drains mid and src whatever k is. Each turn-on
then takes the same charge (mid and src from vss to about cp, a fraction of a femtocoulomb) from
cp in every unit, k = 0 or 1 alike: it moves the lock point, not the DAC gain (Meninger, 6.3, on
keeping that node quiet; a steered unit with a dump node would cost a second path and a dump
voltage). Were dn1 cut at ref with dn0, a unit with k = 1 would keep mid charged between
comparisons and each step of k would take C_mid x cp more than Iu x Tv. With dn0 = dn1 = 0 and
k = 1, mid is held only by leakage.

Simulated (pre-layout, wire load on every net): the DC window of the pump and the charge per
comparison of pfddac at tt, ss and ff (see pfddac).

Mismatch (the model bench, benches/model/mismatch.tcl, runs signoff sim ... model of 2026-12-19 at tt 06:28, ss 06:46 and ff 07:10 UTC: 30 fixed seeds, every transistor instance of the bias, the sixteen units and the up source with its own delvtrand of 15 mV sigma, the currents at mid-window at the table's icode): a unit's current over its seed's sixteen spreads 27.8 % (one sigma) at tt, 22.4 % at ss and 33.9 % at ff. N1 is one instance of 2 fins near weak inversion, and fins do not average an instance's offset. The model draws the fractional spur from these seeds' units, with the logic's dynamic matching (benches/model.tcl). Not resized: two instances in series and two in parallel in place of N1 (the same current) would halve the spread at four times N1's area.} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=dn0}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=dn1}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=k}
C {ipin.sym} -400 -910 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=cp}
C {iopin.sym} -400 -850 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -820 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=80n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=src}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=cp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=dn0}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=dn1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=src}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=kb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=src}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=k}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=kb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=kb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=k}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
