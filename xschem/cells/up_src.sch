v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up_src: the up current of the PFD/DAC, sixteen units' worth, sourced into cp while upb is low.

Topology. N1_0 to N1_15, sixteen pmos_lvt instances of 80 nm and 16 fins in parallel (one a unit current), gates on vbp
from the bias, drains on drn, sources joined at ps and taken to vdd through R1 (1.625 kohm x rfac, ideal); N2, a pmos
switch between drn and cp, gate upb (low = on). The switch is on the drain side so that the sources' gate and source
stay still; only the drain swings, through the small gate-drain overlap.

Sizes. The bias's pmos diode N19 is these instances' 64 fins of four of them cut into sixteen 4-fin instances over 6.5
kohm x rfac (four times R1, the same drop at four unit currents, the same current per fin), fed by N18, four copies of the
unit's source: the up source is four times N19's current, sixteen unit currents. Matching: the offsets of the sixteen instances average (one quarter) and R1's drop, about 98 mV at 60 uA at tt,
divides each instance's share by about 2.5; what remains of the up source against sixteen units comes mostly from the
bias's N18 (four units' worth against the sixteen) and N19 (four instances). 16 fins an instance keep the source in weak
inversion at the low end of its drop; the degeneration costs the window's top: 0.554 V at tt (0.591 before), 0.471 V at ss
(0.526), 0.620 V at ff (0.643), within the 70 mV allowed. Nominal up over sixteen units at mid-window, icode 7 (codes
deck): 0.998 tt, 0.996 ss, 1.000 ff (1.0039, 1.0239, 0.9993 before; at ss 2.7 % below, beyond the 2 % aimed at). N2 is 64 fins of 20 nm: at 0.5 V on cp it has only about 0.5 V
of gate drive and drops 24 mV at 70 uA. The up source is not cascoded: in the offset tri-state PFD the up charge is a
constant reference packet, and its output resistance matters little (Meninger, 6.3).

Measured (the development driver benches/dev/pump_match.tcl, tclsh benches/dev/pump_match.tcl CORNER DIR -offset 'N1_0 N1_1 N1_2 N1_3' -startup 'N5 N6 N21 N7' -ref N4_0, runs of 2026-12-21 05:27 to 05:49 UTC at tt, ss and ff, schematic with the wire load: 30 fixed seeds (1 to 30), every transistor instance with its own delvtrand of 15 mV sigma, benches/model/mismatch.tcl mismatch::run as the model bench calls it, cp at mid-window): the up current against its seed's sixteen units, one sigma, at icodes 3 / table's / 7: tt 8.9 / 7.0 / 6.0 %,
ss 6.2 / 5.5 / 4.2 %, ff 12.2 / 9.9 / 8.3 %. Before: tt 66.0 / 61.0 / 56.9 %, ss 49.0 / 47.0 / 41.5 %, ff 81.2 / 75.7 / 70.3 %.
Above the 5 % aimed at. With N19 as sixteen 4-fin instances (the bias cell's comment; the same driver, 2026-12-21 10:51 to
11:02 UTC, other draws): tt 8.16 / 6.73 / 5.83 %, ss 5.78 / 5.24 / 4.14 %, ff 11.37 / 9.53 / 8.16 %; still above 5 % but at
ss icode 7: what is left is shared by N18, N19 and these sixteen instances (bias cell). Not simulated with these sizes: noise, the charge per comparison.} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=upb}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -940 0 0 {name=p3 lab=cp}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1_0 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ps}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=drn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N1_1 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ps}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=drn}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=N1_2 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ps}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=drn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=N1_3 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ps}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=drn}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {pfet.sym} 800 0 0 0 {name=N1_4 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ps}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=drn}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=N1_5 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ps}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=drn}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=N1_6 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=ps}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=drn}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1400 0 0 0 {name=N1_7 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=ps}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=drn}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=N1_8 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=ps}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=drn}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {pfet.sym} 200 200 0 0 {name=N1_9 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=ps}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=drn}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=N1_10 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=ps}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=drn}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=N1_11 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=ps}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=drn}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=N1_12 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=ps}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=drn}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=N1_13 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=ps}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=drn}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=N1_14 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=ps}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=drn}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1400 200 0 0 {name=N1_15 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=ps}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=drn}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=N2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=drn}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=upb}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=cp}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {res.sym} 200 400 0 0 {name=R1 value=\{1.625k*rfac\} m=1}
C {lab_pin.sym} 200 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 200 430 0 0 {name=l70 lab=ps}
