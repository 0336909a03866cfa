v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_bias: the replica that makes the PMOS starving bias vbp from vctrl.

Topology. N1 (nmos_slvt, gate vctrl) draws a replica of one stage's NMOS control current from the
diode-connected N2 (pmos_slvt); vbp, the diode's gate and drain, drives the gates of the PMOS
control devices of the three stages, which mirror that current into the pull-up side.
C1 (20 fF times cfac, vbp to vdd) holds vbp against the kick of the ring's edges through the
gate-drain capacitance of the 75 PMOS control fins; with the diode's conductance (of the order of
1 mS at mid-window) it sets a pole of a few GHz, far above the loop bandwidth, so vbp follows
vctrl with no delay that the loop can see.

Sizes. N1 and N2 are 5 fins, L 40 nm: one fifth of the 25-fin control devices, same type and
length, so the mirror ratio is 1 to 5 and the replica costs one fifth of a stage's control
current (a few uA at 0.20 V to about 100 uA at 0.50 V at tt, from the kit's DC curves). Same L and type as the stage devices so that
the mirror tracks over process and temperature.
Instances, for matching: N1 and N2 are each drawn as five instances of 1 fin (N1..N1_5,
N2..N2_5), as the stages' control devices are five of 5, so that the kit's per-instance threshold
offset (15 mV sigma) averages over five. Measured with single instances, duty bench deck at tt,
band 6, 6.0 GHz, one instance at +15 mV: N1 moved the output duty by +0.26 points and the ring's
frequency by +1.3 %, N2 by -0.23 points and -1.2 %.
Simulated: in the ring bench at tt, ss and ff, each at -40 and 125 C; under mismatch in the duty
bench (30 seeds, every corner). Not simulated: noise.} -40 -640 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 -270 0 0 {name=p2 lab=vbp}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 2000 100 0 0 {name=N1_2 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2020 70 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 1980 100 0 0 {name=l12 lab=vctrl}
C {lab_pin.sym} 2020 130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l14 lab=vss}
C {nfet.sym} 2000 200 0 0 {name=N1_3 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2020 170 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1980 200 0 0 {name=l16 lab=vctrl}
C {lab_pin.sym} 2020 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l18 lab=vss}
C {nfet.sym} 2000 300 0 0 {name=N1_4 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2020 270 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1980 300 0 0 {name=l20 lab=vctrl}
C {lab_pin.sym} 2020 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l22 lab=vss}
C {nfet.sym} 2000 400 0 0 {name=N1_5 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2020 370 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1980 400 0 0 {name=l24 lab=vctrl}
C {lab_pin.sym} 2020 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l26 lab=vss}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 2200 100 0 0 {name=N2_2 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2220 70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 100 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 2220 130 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 2220 100 0 0 {name=l30 lab=vdd}
C {pfet.sym} 2200 200 0 0 {name=N2_3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2220 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 2220 230 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 2220 200 0 0 {name=l34 lab=vdd}
C {pfet.sym} 2200 300 0 0 {name=N2_4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2220 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 2220 330 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 2220 300 0 0 {name=l38 lab=vdd}
C {pfet.sym} 2200 400 0 0 {name=N2_5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2220 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 2220 430 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 2220 400 0 0 {name=l42 lab=vdd}
C {capa.sym} 0 300 0 0 {name=C1 m=1 value=\{20f*cfac\}}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=vdd}
