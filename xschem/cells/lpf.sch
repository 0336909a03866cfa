v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: the loop filter, a passive second-order RC from the pump node cp to vss, with the preset
switch for band search.

Filter: R1 in series with C1 (the zero), in parallel with C2 (the pole). Values R1 = 965 ohm,
C1 = 400 pF, C2 = 10.4 pF. model/loop_design.py at Kvco = 8 GHz/V (band 4 near 4.0 GHz at tt,
ring bench), Icp = 63 uA (16 units at icode 7, pump window bench), N = 16.125, fref = 250 MHz
gives a closed-loop -3 dB bandwidth of 6.6 MHz, phase margin 69 deg, peaking 0.6 dB, and
7.6 % overshoot of a phase step. The whole loop on transistors behaves as if its gain were about
0.75 of that (at 5.5 MHz by design it overshot a 56 ps step by 17 %, where the model of the
design gives 13 % and the model at 0.75 of the gain 16 %); at that gain these values give
4.8 MHz, 71 deg, 0.8 dB and 9 %. Every band is to keep the same product Icp x Kvco through
icode, so that one filter serves all bands.
How they were reached (whole-loop runs at tt, channel 16+1/8): the first values, 731 ohm,
320 pF, 12.6 pF (5 MHz, 68 deg by design), left the phase error's slow tail, set by the zero
(R1 C1 = 234 ns), moving the window's mean frequency by 22 ppm 300 ns after a 61 ps start;
804 ohm, 265 pF, 10.4 pF (5.5 MHz, 68 deg) by 20.4 ppm 336 ns after 56 ps. A larger C1 lowers the
overshoot and with it the tail (the model at 0.75 of the gain: 17 ppm for 804 ohm and 265 pF,
7 ppm for 965 ohm and 400 pF, 320 ns after 52 ps). C2 stays at 10.4 pF: it sets the ripple at
the reference rate, and the reference spur was -38.7 dBc with 12.6 pF, -37.0 dBc with 10.4 pF
and -35.5 dBc with 8.74 pF in the same runs.
The up pulse (31.5 fC in 500 ps) steps C2 by about 3 mV each reference period: C2 sets the ripple
at the reference rate, hence the reference spur.

R2 = 100 ohm joins cp to vctrl, the node the ring's starving gates see, so the two are distinct
nets. A kit gate is about 0.09 fF a fin at mid-rail (measured, nmos_lvt, tt): even 200 fins of
starving gates and their wire, some 20 fF, put the R2 pole at 1 / (2 pi 100 ohm 20 fF) = 80 GHz,
far above the crossover and the 250 MHz reference; it costs no phase margin.

Preset: with hold = 1 a divider pulls vctrl to about vdd/2 = 0.35 V, the middle of the control
window, through a PMOS header (N3, gate holdb) to vdd and an NMOS footer (N4, gate hold) to vss,
each in series with R3 = R4 = 1 kohm. Each switch has its source at its rail, so it sees the full
0.7 V of gate drive; a transmission gate at mid-rail would see only about 0.35 V on each device
and its resistance would swing widely over corners. RVT devices: their off-current is about a
seventh of LVT. nfin 12 (PMOS) and 8 (NMOS) give about 0.7 kohm each on (tt, 10 mV), and a
Thevenin source of about 0.85 kohm. Measured on this cell (op and transient, schematic netlist):
preset 0.362 V at tt, 0.336 V at ss, 0.386 V at ff (vdd/2 +12, +3, +18 mV: the PMOS header is
the stronger at ff); from 0 V vctrl settled with a time constant of about 0.36 us at tt and
0.5 us at ss with the first values (R1 1.15 kohm, C1 200 pF); (0.85 k + R1) x C1 sets it, about
0.5 us at tt with the present ones. A pump left running at full duty would move the preset
by at most 64 uA x 0.85 kohm = 55 mV. The divider draws about 0.2 mA only while hold = 1.
With hold = 0 both switches are off and the divider carries no current; the loop node sees only
their off-current, measured at most 16 nA (ff process, 125 C, vctrl at 0.2 V; 9 nA at ss),
i.e. 0.064 fC a reference period against the pump's 31.5 fC: a static phase offset of about 1 ps,
and no spur.
N1, N2: the inverter that makes holdb, minimum LVT devices (its speed does not matter).} -40 -760 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=cp}
C {opin.sym} -200 -270 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=hold}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vss}
C {res.sym} 0 -100 0 0 {name=R1 value=\{965*rfac\} m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=cp}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=nz}
C {capa.sym} 0 0 0 0 {name=C1 value=\{400p*cfac\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=nz}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {capa.sym} 100 -100 0 0 {name=C2 value=\{10.4p*cfac\} m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l5 lab=cp}
C {lab_pin.sym} 100 -70 0 0 {name=l6 lab=vss}
C {res.sym} 200 -100 0 0 {name=R2 value=\{100*rfac\} m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l7 lab=cp}
C {lab_pin.sym} 200 -70 0 0 {name=l8 lab=vctrl}
C {pfet.sym} 400 -200 0 0 {name=N3 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=holdb}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=pu}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vdd}
C {res.sym} 500 -200 0 0 {name=R3 value=\{1k*rfac\} m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l13 lab=pu}
C {lab_pin.sym} 500 -170 0 0 {name=l14 lab=vctrl}
C {res.sym} 500 -50 0 0 {name=R4 value=\{1k*rfac\} m=1}
C {lab_pin.sym} 500 -80 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 500 -20 0 0 {name=l16 lab=pd}
C {nfet.sym} 400 -50 0 0 {name=N4 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 420 -80 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 420 -20 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -50 0 0 {name=l20 lab=vss}
C {pfet.sym} 700 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 720 -170 0 0 {name=l23 lab=holdb}
C {lab_pin.sym} 720 -200 0 0 {name=l24 lab=vdd}
C {nfet.sym} 700 -100 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -130 0 0 {name=l25 lab=holdb}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 720 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l28 lab=vss}
