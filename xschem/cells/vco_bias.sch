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
Simulated: in the ring bench at tt, ss and ff, each at -40 and 125 C. Not simulated: mismatch,
noise.} -40 -640 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 -270 0 0 {name=p2 lab=vbp}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {capa.sym} 0 300 0 0 {name=C1 m=1 value=\{20f*cfac\}}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=vdd}
