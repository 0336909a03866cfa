v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: the loop filter, a passive third-order RC from the pump node cp to vss and on to vctrl,
with the preset switch for band search and the fast-lock switch for a channel hop.

Filter: R1 in series with C1 (the zero), in parallel with C2 (the pole), then R2 and C3 to vctrl
(a second pole). Values R1 = 1 kohm, C1 = 300 pF, C2 = 10.4 pF, R2 = 1 kohm, C3 = 1.6 pF.
C1 and R1: a 5 % hop within one band settles in the fast-lock mode (below), in which the pump at
icode 15 charges C1 to the new channel's control voltage; the integral path's natural frequency
goes as the square root of that current over C1, so C1 is as small as the bandwidth and peaking
rows let it be with the pump's codes at 5 or more (below 5 the PFD/DAC's charge per unit of k
leaves its line: at icode 3 the loop bench's lock probe read 1.23 to 1.40 of Tv/16, against
about 1.04 at 5). With the per-band table (rtl/icode_table.svh, model/icode_table.py: the code
whose bandwidth lies nearest 5 MHz over every channel that picks the band, at the fifteen points
of the operating range) the loop is overdamped (some 1.2 at mid-window, an estimate) and its
zero R1 C1 = 300 ns lies about a tenth of the crossover. A larger C1 overdamps the loop further and leaves each hop a tail
along its slow zero (800 pF: 55 of 155 hops over 1 us at tt in the model, 10 with 300 pF); a
smaller one, at these codes, costs peaking (250 pF with R1 1 kohm: 2.0 dB in the model over the
fifteen points). What it costs: the loop bench's start leaves a larger and shorter tail, so the
bench settles 160 periods before its window (benches/loop.tcl). docs/failures/settle-hop-band-ends.md
gives the candidates and their figures.
Reference spur: each comparison dips cp by some 3 mV for about a nanosecond (the down units from
phi0 to the reference edge, then the up pulse), on C2 alone: with R2 = 100 ohm and no C3 (a pole
at 80 GHz) that dip reached the ring and the 250 MHz sideband stood at -36.9 dBc at tt and
-36.1 dBc at ss, 1.9 and 1.1 dB inside the specification's -35 dBc. R2 = 1 kohm and C3 = 1.6 pF put
a real pole at 1 / (2 pi R2 C3) = 100 MHz, which takes 8.6 dB off the dip's 250 MHz component and
costs a few degrees of phase margin at the crossover; C3 adds to C2 for the loop. What sets the
spur's margin: the dip's
charge (the up pulse's Iup x Tup, the same as the down charge in lock, so the lock offset), C2
and C3, and the ring's gain; a smaller offset or a sample-and-hold between the pump and the ring
(Meninger 5.3.4) would widen it further.
vctrl, the node the ring's starving gates see, is thus a distinct net with its own capacitor: the
ring's edges kick it through the gates' capacitance (about 0.09 fF a fin at mid-rail, 80 fins)
into C3 rather than through 100 ohm into C2, a few fC against 1.6 pF.

Preset: with hold = 1 a divider pulls vctrl to about vdd/2 = 0.35 V, the middle of the control
window, through a PMOS header (N3, gate holdb) to vdd and an NMOS footer (N4, gate hold) to vss,
each in series with R3 = R4 = 1 kohm. Each switch has its source at its rail, so it sees the full
0.7 V of gate drive; a transmission gate at mid-rail would see only about 0.35 V on each device
and its resistance would swing widely over corners. RVT devices: their off-current is about a
seventh of LVT. nfin 12 (PMOS) and 8 (NMOS) give about 0.7 kohm each on (tt, 10 mV), and a
Thevenin source of about 0.85 kohm. Measured on this cell (op and transient, schematic netlist):
preset 0.362 V at tt, 0.336 V at ss, 0.386 V at ff (vdd/2 +12, +3, +18 mV: the PMOS header is
the stronger at ff); from 0 V vctrl settled with a time constant of about 0.36 us at tt and
0.5 us at ss with R1 1.15 kohm and C1 200 pF; (0.85 k + R2 + R1) x C1 sets it, about 0.86 us at
tt with the present values (C3 follows within 3 ns). A pump left running at full
duty would move the preset by at most 64 uA x 0.85 kohm = 55 mV. The divider draws about 0.2 mA only while hold = 1.
With hold = 0 both switches are off and the divider carries no current; the loop node sees only
their off-current, measured at most 16 nA (ff process, 125 C, vctrl at 0.2 V; 9 nA at ss),
i.e. 0.064 fC a reference period against the pump's 31.5 fC: a static phase offset of about 1 ps,
and no spur.
N1, N2: the inverter that makes holdb, minimum LVT devices (its speed does not matter).

Fast lock (fast = 1 for a set count of reference cycles after a channel hop, rtl/fast_lock.sv,
while the pump runs at the fast code, icode 15): R5 = 800 ohm in series with a transmission gate
(N5 NMOS, gate fast; N6 PMOS, gate fastb) from cp to nz, across R1, so that R1 becomes about half
of itself (1000 || (800 + Ron) = 470 ohm at tt) while the pump's current is some 2.7 times the
band's (icode 15 against 5): the integral path runs some 1.6 times as fast with the damping near
0.9, so that the hop has mostly settled when the mode ends; the switch back, which moves the mean
of cp's ripple by a fraction of a mV (the comparisons' dip on C2 goes with the current), leaves
a disturbance that the normal loop takes back within some 100 ns (the model). R5 and the count (185 cycles,
740 ns; registers FAST and CTRL.FAST_EN, rtl/regs.sv) were chosen by the model over every hop at
tt, ss and ff (R5 500 to 1000 ohm, 170 to 200 cycles).
The gate: SLVT devices (the control window is 0.16 to 0.59 V, where an NMOS alone would be off at
the top and a PMOS alone weak at the bottom), four parallel 16-fin instances each side (several
instances, for matching), on resistance measured on these devices (dc, 10 mV across, the window
0.15 to 0.6 V): about 83 to 117 ohm at tt, 113 to 172 ohm at ss, 57 to 82 ohm at ff, so that the
branch R5 + Ron spreads less over the corners than the on resistance alone would. The model
bench measures R1 with the switch on and off on this cell (an AC impedance at cp,
benches/model.tcl), and the model (model/pll.py, FastLock) uses that value.
Off (fast = 0, in lock): the gate's two ends sit at cp (through R5) and nz, which differ only by
the comparisons' few-mV dip through R1 for about a nanosecond: its channel leakage flows between
them, not from the loop's charge, and its junction and gate leakage to the rails is on the loop
node as the preset switch's is (a static phase offset, no spur: the gate is still in lock, so
nothing it does repeats at the reference rate). Measured on this cell (dc, hold = 0, fast = 0, cp
from 0.2 to 0.6 V, against the same netlist without N5, N6): the gate adds at most 0.39 nA at tt,
0.32 nA at ss, 0.53 nA at ff and 0.59 nA at ff and 125 C to the preset switches' own (0.1 nA at tt
to 16 nA at ff and 125 C).
Charge injection: only when fast changes, once a hop (the complementary pair cancels most of it).
Measured (transient, fast falling in 20 ps, cp floating at 0.375 V): cp moves by at most 50 uV
for a few ns, and the charge left on the filter 40 ns later is 0.2 fC (tt) to 0.8 fC (ff, 125 C),
the preset switches' leakage over that time included: on C1 under 1 uV, a frequency step of
under 10 kHz (3 ppm) once, which the loop takes back; not a spur.
N7, N8: the inverter that makes fastb, minimum LVT devices.} -40 -760 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=cp}
C {opin.sym} -200 -270 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=hold}
C {ipin.sym} -200 -225 0 0 {name=p6 lab=fast}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vss}
C {res.sym} 0 -100 0 0 {name=R1 value=\{1k*rfac\} m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=cp}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=nz}
C {capa.sym} 0 0 0 0 {name=C1 value=\{300p*cfac\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=nz}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {capa.sym} 100 -100 0 0 {name=C2 value=\{10.4p*cfac\} m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l5 lab=cp}
C {lab_pin.sym} 100 -70 0 0 {name=l6 lab=vss}
C {res.sym} 200 -100 0 0 {name=R2 value=\{1k*rfac\} m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l7 lab=cp}
C {lab_pin.sym} 200 -70 0 0 {name=l8 lab=vctrl}
C {capa.sym} 300 -100 0 0 {name=C3 value=\{1.6p*cfac\} m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 300 -70 0 0 {name=l30 lab=vss}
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
C {res.sym} 900 -100 0 0 {name=R5 value=\{800*rfac\} m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l31 lab=cp}
C {lab_pin.sym} 900 -70 0 0 {name=l32 lab=nf}
C {nfet.sym} 1000 -100 0 0 {name=N5a model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1020 -130 0 0 {name=l33 lab=nf}
C {lab_pin.sym} 980 -100 0 0 {name=l34 lab=fast}
C {lab_pin.sym} 1020 -70 0 0 {name=l35 lab=nz}
C {lab_pin.sym} 1020 -100 0 0 {name=l36 lab=vss}
C {pfet.sym} 1000 -200 0 0 {name=N6a model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1020 -230 0 0 {name=l37 lab=nf}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=fastb}
C {lab_pin.sym} 1020 -170 0 0 {name=l39 lab=nz}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1100 -100 0 0 {name=N5b model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1120 -130 0 0 {name=l41 lab=nf}
C {lab_pin.sym} 1080 -100 0 0 {name=l42 lab=fast}
C {lab_pin.sym} 1120 -70 0 0 {name=l43 lab=nz}
C {lab_pin.sym} 1120 -100 0 0 {name=l44 lab=vss}
C {pfet.sym} 1100 -200 0 0 {name=N6b model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1120 -230 0 0 {name=l45 lab=nf}
C {lab_pin.sym} 1080 -200 0 0 {name=l46 lab=fastb}
C {lab_pin.sym} 1120 -170 0 0 {name=l47 lab=nz}
C {lab_pin.sym} 1120 -200 0 0 {name=l48 lab=vdd}
C {nfet.sym} 1200 -100 0 0 {name=N5c model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1220 -130 0 0 {name=l49 lab=nf}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=fast}
C {lab_pin.sym} 1220 -70 0 0 {name=l51 lab=nz}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 lab=vss}
C {pfet.sym} 1200 -200 0 0 {name=N6c model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1220 -230 0 0 {name=l53 lab=nf}
C {lab_pin.sym} 1180 -200 0 0 {name=l54 lab=fastb}
C {lab_pin.sym} 1220 -170 0 0 {name=l55 lab=nz}
C {lab_pin.sym} 1220 -200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1300 -100 0 0 {name=N5d model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1320 -130 0 0 {name=l57 lab=nf}
C {lab_pin.sym} 1280 -100 0 0 {name=l58 lab=fast}
C {lab_pin.sym} 1320 -70 0 0 {name=l59 lab=nz}
C {lab_pin.sym} 1320 -100 0 0 {name=l60 lab=vss}
C {pfet.sym} 1300 -200 0 0 {name=N6d model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1320 -230 0 0 {name=l61 lab=nf}
C {lab_pin.sym} 1280 -200 0 0 {name=l62 lab=fastb}
C {lab_pin.sym} 1320 -170 0 0 {name=l63 lab=nz}
C {lab_pin.sym} 1320 -200 0 0 {name=l64 lab=vdd}
C {pfet.sym} 1500 -200 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l66 lab=fast}
C {lab_pin.sym} 1520 -170 0 0 {name=l67 lab=fastb}
C {lab_pin.sym} 1520 -200 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1500 -100 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -130 0 0 {name=l69 lab=fastb}
C {lab_pin.sym} 1480 -100 0 0 {name=l70 lab=fast}
C {lab_pin.sym} 1520 -70 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l72 lab=vss}
