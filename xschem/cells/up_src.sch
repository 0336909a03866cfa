v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up_src: the up current of the PFD/DAC, sixteen units' worth, sourced into cp while upb is low.

Topology. N1, a pmos_lvt source of 80 nm, gate vbp from the bias, and N2, a pmos switch between
its drain and cp, gate upb (low = on). The switch is on the drain side so that the source's gate
and source stay still; only its drain swings, through the small gate-drain overlap.

Sizes. N1 is 250 fins. The bias's pmos diode (N19, 16 fins, 80 nm) carries one unit current, so
16 x 16 = 256 fins would be sixteen units; 250 takes out the 2 % by which the source, at the
mid-window Vsd of about 0.3 V, runs above its diode at Vsd = Vsg, so that up matches sixteen
down units at mid-window (0.3 % tt, 2.3 % ss, -0.2 % ff in the pump window bench). 16 fins per
unit put the source in weak inversion, where it stays within 10 % down to about 0.15 V across it:
that is what lets the window reach 0.52 V at ss (0.665 V). N2 is 64 fins of 20 nm: at 0.5 V on cp
it has only about 0.5 V of gate drive and drops 24 mV at 70 uA. The up source is not cascoded:
in the offset tri-state PFD the up charge is a constant reference packet, and its output
resistance matters little (Meninger, 6.3).

Simulated: the DC window and the charge per comparison at tt, ss and ff. Not simulated: noise.

Mismatch (the model bench, benches/model/mismatch.tcl, runs signoff sim ... model of 2026-12-19 at tt 06:28, ss 06:46 and ff 07:10 UTC: 30 fixed seeds, every transistor instance of the bias, the sixteen units and the up source with its own delvtrand of 15 mV sigma, the currents at mid-window at the table's icode): the up current over its seed's sixteen units spreads 60.7 % (one sigma) at tt, 46.6 % at ss and 75.4 % at ff. N1 is one instance of 250 fins in weak inversion, and the bias's N18 and N19 that set vbp are single instances too. The lock point Iup Tup' / (16 Iu) spreads as much: where it falls below a VCO period the units on phi1 lose charge for small k, and bb's decision point (a replica path of its own) leaves the lock range. Not resized: several instances in place of N1 and of N19 (sixteen each would bring each device's share near a quarter) remain to be drawn; the model's fractional spur takes the units' spread only.} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=upb}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -940 0 0 {name=p3 lab=cp}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=80n nfin=250}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=drn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=drn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=upb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=cp}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
