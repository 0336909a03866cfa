v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: the offset tri-state phase detector of the PFD/DAC, with its bang-bang sample.

Function (Meninger, Low Phase Noise, High Bandwidth Frequency Synthesis Techniques, 5.4.3 and
4.1.1). Three flops, each set by the rising edge of its input and cleared by rst: up by ref, q0
by phi0, q1 by phi1 (phi1 is phi0 one VCO period later). dn0 = q0 and not up: high from phi0 to
the ref edge. dn1 = q1: high from phi1 to the reset. In a unit dn0 is in series with dn1 (or with
not k), so every down pulse runs from its phase edge to the ref edge, and dn1 outlasting dn0
lets each unit drain its inner node the same way (see dac_unit). dn1 is made by the same NOR
gate as dn0, its second input tied low, so the two rising edges are alike. up runs from the ref
edge until the reset. rst rises a delay of about 0.45 ns after both up and q1 are set (a NAND, node
dn; a current-starved stage onto a capacitor, node dr; an inverter: node nad falls), and rst = (up or
q0 or q1) and not nad, so it falls only when the last of the three flops has cleared, whichever it
is: a short reset pulse whatever the delay, and long enough for the slowest flop. Because the
reset waits for q1 as well as for up, it clears all three flops even when phi1 comes after ref (acquisition), and no state
lacks a way out: q0 and q1 are cleared with up, so the next phi0 or phi1 sets them anew.
In lock phi1 comes before ref, the up pulse width Tup is the delay path plus the flop's clear, and
the net charge drawn from cp per comparison is 16 Iu (t_ref - t_phi0) - k Iu Tv - 16 Iu Tup.

Reset. clr = NOR(q0, q1, up) (pmos Nz1, Nz2, Nz3 in series from vdd, gates q0, q1, up; nmos Nz4 to
Nz6 in parallel; 1 fin and 20 nm each) is high once all three flops have cleared, and rst =
NOR(clr, nad) (Nr1 to Nr4). The reset delay's discharge device Nd9 takes clr too, so dr, and with
it nad, stays where it is until every flop has cleared: the pulse can end neither by the up flop's
clear nor by the delay's path. The earlier cell had rst = up and not nad (upn in clr's place, Nd9
on dn): the pulse ended when the up flop had cleared, the fastest of the three, and at ff q0 crossed
mid-rail only after it (the pfddac charge bench's deck, icode 7, cp at 0.35 V, largest step 2 ps,
2026-12-20 10:11 to 10:18 UTC at ff, 10:59 to 11:09 at tt: rst 17.5 ps wide at ff, q0 through
vdd/2 21.3 ps and up 18.7 ps after rst rose; at tt 22.7, 25.3 and 23.9 ps); q0 came out of that on the
momentum of its partial reset, or its keeper pulled it back and the comparison left q0 set (a lost
race in the ff loop gave -49 fC and the -29 dBc fractional sideband, and under a die's mismatch the
reset left q0 or q1 set on 7 of 30 dies at tt: docs/failures/pfd-reset-race.md). Now, in the same
deck (10:18 to 10:48 UTC), rst is 49.9 to 50.3 ps wide at ff, 65.8 to 66.3 ps at tt and 90.7 to
91.7 ps at ss, and q0, q1 and up cross vdd/2 21.0, 20.8 and 18.0 ps (ff), 25.8, 25.5 and 22.9 ps
(tt), 32.9, 32.4 to 32.5 and 29.9 ps (ss) after rst rose: the pulse outlasts the last flop's
clear by 28.9 ps or more at ff, 40.0 at tt and 57.9 at ss, at every comparison (26 at ff, 30 at tt and ss), and no flop is set 1.5 ns after any reference edge. Sizes: clr drives only
the gates of Nr1, Nr3 and Nd9; the 1-fin stack pulls clr up slowly, which only lengthens the pulse's
end. The stack's order (q0 nearest vdd, up nearest clr) is the order in which the flops set in lock:
from q0's edge the stack nodes za and zb connect only towards clr, which is low, so each sits near
the pmos threshold above vss when its upper device turns off, and a rising gate kicks it within the
rails. za and zb carry 0.1 fF x cfac each to vss besides their wire load, as en does (a node of a
wire load alone, kicked through a gate's capacitance, is the trap of docs/failures/loop-ff-
timestep-en.md); not run: the cell without them. dn carries 0.1 fF x cfac to vss (Cdn): with Nd9
moved to clr it loads only Nd6's gate and its wire, and without Cdn the loop bench's lock probe
at ff stopped on 'Timestep too small' at 9.097 ns as up rose and dn fell (the en trap again; run
of 2026-12-20 10:11 UTC); with Cdn the same deck ran past that edge, and the loop bench through
(below). Cdn moved Tup at ff by +0.8 ps in the charge deck (455.6 ps without it). While dn is high and clr low (from the up flop's clear to the last
flop's, and from phi0's edge to ref's when phi0 comes first) neither Nd6 nor Nd9 conducts, and dr
is held by Cd alone, at the level it was left at. At ss (125 C) Nd6's leakage charges it
meanwhile, so Tup shortens as t_ref - t_phi0 grows: in the charge deck below the charge's slope
against t_ref - t_phi0 (16 Iu) reads 0.6 % steeper at ss than with the earlier reset (67.41
against 66.99 uA at k = 0), 0.02 % at tt and ff. A dr held low by a device of its own until the
delay starts would remove it; not built.

Flop. A D = 1 edge flop of 9 transistors: node x (precharged high by a weak 60 nm pmos while the
clock is low, pulled low by rst) arms it; when the clock rises with x high, the 2-stack pulls qb
low; rst pulls x low and the pmos on x pulls qb high. qb is held by a weak 60 nm feedback inverter
from q, so the state is static in both halves of the clock. The weak precharge lets rst win when
it comes while the clock is low. An edge that comes during the reset pulse (50 ps at ff, 66 ps at
tt, 91 ps at ss) is lost, as in any tri-state PFD.

Delay. The stage after the NAND is starved by a 2-fin, 80 nm pmos mirror of the bias's reference
(vbd, PTAT over R) charging 1.1 fF x cfac: Tup = 508 ps tt, 523 ps ss, 444 ps ff (the charge
bench, the earlier reset), above the slowest VCO period (333 ps) at every corner and well inside
half a reference period. With this reset, in the pfddac charge bench's deck above: Tup 456.4 ps at
ff (the earlier reset in the same deck 458.4), 524.0 at tt (525.5), 535.1 at ss (539.9); the
lock point at k = 0 540.95, 575.33 and 581.25 ps (540.77 at ff, 575.19 at tt); bb falls between
560 and 580 ps at ff and between 620 and 640 ps at tt with either reset, and between 600 and 620
ps at ss (the deck's sweep at k = 8 in steps of 20 ps).

bb. A replica of the delay (the same NAND with one input tied high, a starved stage onto a
capacitor, an inverter: node nae falls) delays q0's rise; a TSPC flop clocked by ref samples it,
and bb is the inverse of the sample, held for one reference period (a weak keeper holds the
TSPC's last node while ref is low). So bb = 1 when the reference edge came before the delayed
phi0 (t_ref - t_phi0 below the decision point), bb = 0 when the delayed phi0 came first. The
logic's DAC-gain trim reads the slope of bb's duty against its gain word and needs the decision
point inside what t_ref - t_phi0 spans in lock, from the lock point of k = 0 (L0) to L0 + Tv:
here 10 ps or more after L0 at every corner and at most a third of the shortest VCO period of
the band the loop runs in (about 60 ps). The replica's starved source is four instances of the
reset path's mirror device at one fin each (pmos_lvt, 80 nm, gate on vbd), two stacks of two in
parallel: about the current of one 1-fin device, whose offsets average over four instances (one
instance in weak inversion spreads by about a third in current under 15 mV), while the drain and
gate area that the replica's switching couples onto vbd stays that of one 2-fin device (four
2-fin devices in parallel onto 6.4 fF moved Tup by 4.5 ps, most likely through vbd). It charges
0.6 fF x cfac: at about half the reset path's current, the wire and gate loads on er, which do
not scale with cfac, are a larger share of the charge than in the reset path, and most likely
for that the decision point spreads less over the corners than the reset delay does (40 ps
against 80 ps). The replica NAND's output en carries 0.1 fF x cfac to vss besides its wire
load: with the wire load alone (0.15 fF, against the gate-drain capacitance that couples en to q0
and the gate capacitance that couples it to es and er) en fell within one step of the loop's
largest step (4.96 ps) at ff, and the transient's Newton iterate went to NaN there, about 20 ps
after phi0 (docs/failures/loop-ff-timestep-en.md); 0.05 fF was enough. The earlier replica (one 2-fin device onto 1.2 fF x cfac) decided 6 ps before L0
at tt and 52 ps before it at ff (the pfddac charge bench's deck, icode 7), where bb hardly
toggles in lock. Decision point (the middle of the 20 ps step of a bb sweep over 440 to 700 ps
where bb falls) against L0, the model bench's charge deck (cp at mid-window, the channel's
icode: tt 5, ss 4, ff 5), 2026-12-19 08:38 to 08:47 UTC, schematic: tt 590 ps against 549.4 ps
(+41 ps), ss 590 ps against 567.4 ps (+23 ps), ff 550 ps against 494.7 ps (+55 ps), each within
10 ps. The pfddac charge bench's deck (cp at 0.35 V; the same sweep at k = 0) gives tt 590
against 554.9 ps (+35, icode 7), ss 590 against 565.4 ps (+25, icode 4), ff 550 against 521.0 ps
(+29, icode 7). On the model bench's charge deck at tt the earlier replica and this one give Tup
508.4 and 507.2 ps, L0 548.5 and 549.4 ps, DAC gain 1.032 and 1.025: the replica still moves the
charge path a little, most likely through vbd. Under a die's mismatch see
docs/failures/pfd-die-mismatch.md. Not simulated: its decision point over the control window.

Drives. dn0 and dn1: NOR gates of 6-fin pmos and 3-fin nmos, each loading 16 switch gates of
4 fins; upb: a 4-fin inverter onto the up switch (64 fins).

Start: each flop's keeper has two states, so a bench clears the flops with an initial condition;
from any state the reset clears all three within one comparison (a wrong first sense resolves as
a phase error that the loop pulls in).

Simulated: transients of pfddac at tt, ss and ff (charge per comparison, Tup, bb's decision
point); the DC operating point at every corner. This reset, on the
schematic, 2026-12-20 UTC, a scratch copy of the working tree: the pfddac charge bench's deck at
ff, tt and ss (10:18 to 10:48; the figures above); the model bench's die table at tt, icode 6, for
the nominal die and the seven seeds on which the earlier reset left q0 or q1 set (4, 5, 12, 13, 21,
25, 27; 10:48 to 10:59): every die gave its figures, with no flop set 1.9 ns after any reference
edge, and the nominal die L0 558.60 ps, Tup 524.97 ps, decision point 625.00 ps (the earlier
reset's table of 09:13: 558.76, 526.22, 625.00); the loop bench (`signoff sim
signoff/deltatile.toml loop --corner C --at frac=16.125`, 10:18 UTC to 11:02 at tt and to 11:09 at
ff), each transient to its end: ff lock_ppm 2.7664, ref_spur_dbc -41.171, frac_sideband_dbc
-47.57 (the model fitted to the run -47.74; with the earlier reset -28.96 in the bench's run of
2026-12-19 13:42 UTC, commit 414aec2),
charge_outliers 0; tt 14.4487 ppm, -46.379 dBc, -52.41 dBc (model -53.70), charge_outliers 0; the
die table at ff (icode 7, 11:21 to 11:38), nominal die and seeds 4, 5, 27: none left a flop set,
the nominal die's deck ran to its end at 5 ps steps (L0 509.31 ps, Tup 457.14 ps, decision point
565.0 ps). Not run with this reset: the loop bench at ss, the die table's other seeds and ss.
Not simulated: noise of the reset path, an edge during the reset pulse.} -40 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=phi0}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=phi1}
C {ipin.sym} -400 -910 0 0 {name=p4 lab=vbd}
C {opin.sym} -400 -880 0 0 {name=p5 lab=up}
C {opin.sym} -400 -850 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -820 0 0 {name=p7 lab=dn0}
C {opin.sym} -400 -790 0 0 {name=p8 lab=dn1}
C {opin.sym} -400 -760 0 0 {name=p9 lab=bb}
C {iopin.sym} -400 -730 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -700 0 0 {name=p11 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nfu1 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fux}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=Nfu2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=fux}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 400 0 0 0 {name=Nfu3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=upn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=fum}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=Nfu4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=fum}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=fux}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=Nfu5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=fux}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=upn}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=Nfu6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=upn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=up}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=Nfu7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=up}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=upn}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=Nfu8 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=up}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=upn}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nfu9 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=upn}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=up}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {pfet.sym} 200 200 0 0 {name=Nf01 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=phi0}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=f0x}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=Nf02 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=f0x}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
C {nfet.sym} 600 200 0 0 {name=Nf03 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=q0b}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=phi0}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=f0m}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
C {nfet.sym} 800 200 0 0 {name=Nf04 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=f0m}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=f0x}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
C {pfet.sym} 1000 200 0 0 {name=Nf05 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=f0x}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=q0b}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=Nf06 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=q0b}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=q0}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1400 200 0 0 {name=Nf07 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=q0}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=q0b}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Nf08 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=q0}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=q0b}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {nfet.sym} 200 400 0 0 {name=Nf09 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=q0b}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=q0}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vss}
C {pfet.sym} 400 400 0 0 {name=Nf11 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=phi1}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=f1x}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vdd}
C {nfet.sym} 600 400 0 0 {name=Nf12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=f1x}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vss}
C {nfet.sym} 800 400 0 0 {name=Nf13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=q1b}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=phi1}
C {lab_pin.sym} 820 430 0 0 {name=l83 lab=f1m}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
C {nfet.sym} 1000 400 0 0 {name=Nf14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=f1m}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=f1x}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=Nf15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=f1x}
C {lab_pin.sym} 1220 430 0 0 {name=l91 lab=q1b}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vdd}
C {pfet.sym} 1400 400 0 0 {name=Nf16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=q1b}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=q1}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nf17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=q1}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=q1b}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {pfet.sym} 200 600 0 0 {name=Nf18 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 220 630 0 0 {name=l103 lab=q1b}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=Nf19 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=q1b}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=q1}
C {lab_pin.sym} 420 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=vss}
C {pfet.sym} 600 600 0 0 {name=Nd1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=up}
C {lab_pin.sym} 620 630 0 0 {name=l111 lab=dn}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=Nd2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=q1}
C {lab_pin.sym} 820 630 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1000 600 0 0 {name=Nd3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=up}
C {lab_pin.sym} 1020 630 0 0 {name=l119 lab=dm}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=Nd4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l121 lab=dm}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=q1}
C {lab_pin.sym} 1220 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=vss}
C {pfet.sym} 1400 600 0 0 {name=Nd5 model=pmos_lvt l=80n nfin=2}
C {lab_pin.sym} 1420 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=vbd}
C {lab_pin.sym} 1420 630 0 0 {name=l127 lab=ds}
C {lab_pin.sym} 1420 600 0 0 {name=l128 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=Nd6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=ds}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=dr}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
C {nfet.sym} 200 800 0 0 {name=Nd9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 770 0 0 {name=l133 lab=dr}
C {lab_pin.sym} 180 800 0 0 {name=l134 lab=clr}
C {lab_pin.sym} 220 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l136 lab=vss}
C {pfet.sym} 400 800 0 0 {name=Nd7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l138 lab=dr}
C {lab_pin.sym} 420 830 0 0 {name=l139 lab=nad}
C {lab_pin.sym} 420 800 0 0 {name=l140 lab=vdd}
C {nfet.sym} 600 800 0 0 {name=Nd8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l141 lab=nad}
C {lab_pin.sym} 580 800 0 0 {name=l142 lab=dr}
C {lab_pin.sym} 620 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l144 lab=vss}
C {pfet.sym} 800 800 0 0 {name=Nr1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l146 lab=clr}
C {lab_pin.sym} 820 830 0 0 {name=l147 lab=rm}
C {lab_pin.sym} 820 800 0 0 {name=l148 lab=vdd}
C {pfet.sym} 1000 800 0 0 {name=Nr2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 770 0 0 {name=l149 lab=rm}
C {lab_pin.sym} 980 800 0 0 {name=l150 lab=nad}
C {lab_pin.sym} 1020 830 0 0 {name=l151 lab=rst}
C {lab_pin.sym} 1020 800 0 0 {name=l152 lab=vdd}
C {nfet.sym} 1200 800 0 0 {name=Nr3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 1180 800 0 0 {name=l154 lab=clr}
C {lab_pin.sym} 1220 830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l156 lab=vss}
C {nfet.sym} 1400 800 0 0 {name=Nr4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 770 0 0 {name=l157 lab=rst}
C {lab_pin.sym} 1380 800 0 0 {name=l158 lab=nad}
C {lab_pin.sym} 1420 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l160 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=Ne1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=q0}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=en}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
C {pfet.sym} 200 1000 0 0 {name=Ne2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 220 1030 0 0 {name=l167 lab=en}
C {lab_pin.sym} 220 1000 0 0 {name=l168 lab=vdd}
C {nfet.sym} 400 1000 0 0 {name=Ne3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 970 0 0 {name=l169 lab=en}
C {lab_pin.sym} 380 1000 0 0 {name=l170 lab=q0}
C {lab_pin.sym} 420 1030 0 0 {name=l171 lab=em}
C {lab_pin.sym} 420 1000 0 0 {name=l172 lab=vss}
C {nfet.sym} 600 1000 0 0 {name=Ne4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 970 0 0 {name=l173 lab=em}
C {lab_pin.sym} 580 1000 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l176 lab=vss}
C {pfet.sym} 800 1000 0 0 {name=Ne5a model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 820 970 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l294 lab=vbd}
C {lab_pin.sym} 820 1030 0 0 {name=l295 lab=esa}
C {lab_pin.sym} 820 1000 0 0 {name=l296 lab=vdd}
C {pfet.sym} 1000 1000 0 0 {name=Ne6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=l181 lab=es}
C {lab_pin.sym} 980 1000 0 0 {name=l182 lab=en}
C {lab_pin.sym} 1020 1030 0 0 {name=l183 lab=er}
C {lab_pin.sym} 1020 1000 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=Ne9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l185 lab=er}
C {lab_pin.sym} 1180 1000 0 0 {name=l186 lab=en}
C {lab_pin.sym} 1220 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l188 lab=vss}
C {pfet.sym} 1400 1000 0 0 {name=Ne7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l190 lab=er}
C {lab_pin.sym} 1420 1030 0 0 {name=l191 lab=nae}
C {lab_pin.sym} 1420 1000 0 0 {name=l192 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=Ne8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=nae}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=er}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
C {pfet.sym} 200 1200 0 0 {name=Nt1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1170 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l198 lab=nae}
C {lab_pin.sym} 220 1230 0 0 {name=l199 lab=t1a}
C {lab_pin.sym} 220 1200 0 0 {name=l200 lab=vdd}
C {pfet.sym} 400 1200 0 0 {name=Nt2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1170 0 0 {name=l201 lab=t1a}
C {lab_pin.sym} 380 1200 0 0 {name=l202 lab=ref}
C {lab_pin.sym} 420 1230 0 0 {name=l203 lab=t1}
C {lab_pin.sym} 420 1200 0 0 {name=l204 lab=vdd}
C {nfet.sym} 600 1200 0 0 {name=Nt3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l205 lab=t1}
C {lab_pin.sym} 580 1200 0 0 {name=l206 lab=nae}
C {lab_pin.sym} 620 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l208 lab=vss}
C {pfet.sym} 800 1200 0 0 {name=Nt4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l210 lab=ref}
C {lab_pin.sym} 820 1230 0 0 {name=l211 lab=t2}
C {lab_pin.sym} 820 1200 0 0 {name=l212 lab=vdd}
C {nfet.sym} 1000 1200 0 0 {name=Nt5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l213 lab=t2}
C {lab_pin.sym} 980 1200 0 0 {name=l214 lab=t1}
C {lab_pin.sym} 1020 1230 0 0 {name=l215 lab=t2a}
C {lab_pin.sym} 1020 1200 0 0 {name=l216 lab=vss}
C {nfet.sym} 1200 1200 0 0 {name=Nt6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l217 lab=t2a}
C {lab_pin.sym} 1180 1200 0 0 {name=l218 lab=ref}
C {lab_pin.sym} 1220 1230 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l220 lab=vss}
C {pfet.sym} 1400 1200 0 0 {name=Nt7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1170 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1380 1200 0 0 {name=l222 lab=t2}
C {lab_pin.sym} 1420 1230 0 0 {name=l223 lab=t3}
C {lab_pin.sym} 1420 1200 0 0 {name=l224 lab=vdd}
C {nfet.sym} 0 1400 0 0 {name=Nt8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=t3}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=ref}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=t3a}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
C {nfet.sym} 200 1400 0 0 {name=Nt9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1370 0 0 {name=l229 lab=t3a}
C {lab_pin.sym} 180 1400 0 0 {name=l230 lab=t2}
C {lab_pin.sym} 220 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l232 lab=vss}
C {pfet.sym} 400 1400 0 0 {name=No1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l234 lab=t3}
C {lab_pin.sym} 420 1430 0 0 {name=l235 lab=bb}
C {lab_pin.sym} 420 1400 0 0 {name=l236 lab=vdd}
C {nfet.sym} 600 1400 0 0 {name=No2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1370 0 0 {name=l237 lab=bb}
C {lab_pin.sym} 580 1400 0 0 {name=l238 lab=t3}
C {lab_pin.sym} 620 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l240 lab=vss}
C {pfet.sym} 800 1400 0 0 {name=Nk1 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 820 1370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l242 lab=bb}
C {lab_pin.sym} 820 1430 0 0 {name=l243 lab=t3}
C {lab_pin.sym} 820 1400 0 0 {name=l244 lab=vdd}
C {nfet.sym} 1000 1400 0 0 {name=Nk2 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l245 lab=t3}
C {lab_pin.sym} 980 1400 0 0 {name=l246 lab=bb}
C {lab_pin.sym} 1020 1430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l248 lab=vss}
C {pfet.sym} 1200 1400 0 0 {name=Na1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 1370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l250 lab=q0b}
C {lab_pin.sym} 1220 1430 0 0 {name=l251 lab=am}
C {lab_pin.sym} 1220 1400 0 0 {name=l252 lab=vdd}
C {pfet.sym} 1400 1400 0 0 {name=Na2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1420 1370 0 0 {name=l253 lab=am}
C {lab_pin.sym} 1380 1400 0 0 {name=l254 lab=up}
C {lab_pin.sym} 1420 1430 0 0 {name=l255 lab=dn0}
C {lab_pin.sym} 1420 1400 0 0 {name=l256 lab=vdd}
C {nfet.sym} 0 1600 0 0 {name=Na3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=dn0}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=q0b}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=vss}
C {nfet.sym} 200 1600 0 0 {name=Na4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 1570 0 0 {name=l261 lab=dn0}
C {lab_pin.sym} 180 1600 0 0 {name=l262 lab=up}
C {lab_pin.sym} 220 1630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l264 lab=vss}
C {pfet.sym} 400 1600 0 0 {name=Nc1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 420 1570 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l266 lab=q1b}
C {lab_pin.sym} 420 1630 0 0 {name=l267 lab=cm}
C {lab_pin.sym} 420 1600 0 0 {name=l268 lab=vdd}
C {pfet.sym} 600 1600 0 0 {name=Nc2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 1570 0 0 {name=l269 lab=cm}
C {lab_pin.sym} 580 1600 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 620 1630 0 0 {name=l271 lab=dn1}
C {lab_pin.sym} 620 1600 0 0 {name=l272 lab=vdd}
C {nfet.sym} 800 1600 0 0 {name=Nc3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1570 0 0 {name=l273 lab=dn1}
C {lab_pin.sym} 780 1600 0 0 {name=l274 lab=q1b}
C {lab_pin.sym} 820 1630 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l276 lab=vss}
C {nfet.sym} 1000 1600 0 0 {name=Nc4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 1570 0 0 {name=l277 lab=dn1}
C {lab_pin.sym} 980 1600 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1020 1630 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l280 lab=vss}
C {pfet.sym} 1200 1600 0 0 {name=Nu1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 1570 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l282 lab=up}
C {lab_pin.sym} 1220 1630 0 0 {name=l283 lab=upb}
C {lab_pin.sym} 1220 1600 0 0 {name=l284 lab=vdd}
C {nfet.sym} 1400 1600 0 0 {name=Nu2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 1570 0 0 {name=l285 lab=upb}
C {lab_pin.sym} 1380 1600 0 0 {name=l286 lab=up}
C {lab_pin.sym} 1420 1630 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l288 lab=vss}
C {capa.sym} 0 1800 0 0 {name=Cd value=\{1.1f*cfac\} m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l289 lab=dr}
C {lab_pin.sym} 0 1830 0 0 {name=l290 lab=vss}
C {capa.sym} 200 1800 0 0 {name=Ce value=\{0.6f*cfac\} m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l291 lab=er}
C {lab_pin.sym} 200 1830 0 0 {name=l292 lab=vss}
C {capa.sym} 1000 1800 0 0 {name=Cen value=\{0.1f*cfac\} m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l309 lab=en}
C {lab_pin.sym} 1000 1830 0 0 {name=l310 lab=vss}
C {pfet.sym} 400 1800 0 0 {name=Ne5b model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 420 1770 0 0 {name=l297 lab=esa}
C {lab_pin.sym} 380 1800 0 0 {name=l298 lab=vbd}
C {lab_pin.sym} 420 1830 0 0 {name=l299 lab=es}
C {lab_pin.sym} 420 1800 0 0 {name=l300 lab=vdd}
C {pfet.sym} 600 1800 0 0 {name=Ne5c model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 620 1770 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l302 lab=vbd}
C {lab_pin.sym} 620 1830 0 0 {name=l303 lab=esc}
C {lab_pin.sym} 620 1800 0 0 {name=l304 lab=vdd}
C {pfet.sym} 800 1800 0 0 {name=Ne5d model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 820 1770 0 0 {name=l305 lab=esc}
C {lab_pin.sym} 780 1800 0 0 {name=l306 lab=vbd}
C {lab_pin.sym} 820 1830 0 0 {name=l307 lab=es}
C {lab_pin.sym} 820 1800 0 0 {name=l308 lab=vdd}
C {pfet.sym} 0 2000 0 0 {name=Nz1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l312 lab=q0}
C {lab_pin.sym} 20 2030 0 0 {name=l313 lab=za}
C {lab_pin.sym} 20 2000 0 0 {name=l314 lab=vdd}
C {pfet.sym} 200 2000 0 0 {name=Nz2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1970 0 0 {name=l315 lab=za}
C {lab_pin.sym} 180 2000 0 0 {name=l316 lab=q1}
C {lab_pin.sym} 220 2030 0 0 {name=l317 lab=zb}
C {lab_pin.sym} 220 2000 0 0 {name=l318 lab=vdd}
C {pfet.sym} 400 2000 0 0 {name=Nz3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1970 0 0 {name=l319 lab=zb}
C {lab_pin.sym} 380 2000 0 0 {name=l320 lab=up}
C {lab_pin.sym} 420 2030 0 0 {name=l321 lab=clr}
C {lab_pin.sym} 420 2000 0 0 {name=l322 lab=vdd}
C {nfet.sym} 600 2000 0 0 {name=Nz4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1970 0 0 {name=l323 lab=clr}
C {lab_pin.sym} 580 2000 0 0 {name=l324 lab=q0}
C {lab_pin.sym} 620 2030 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l326 lab=vss}
C {nfet.sym} 800 2000 0 0 {name=Nz5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1970 0 0 {name=l327 lab=clr}
C {lab_pin.sym} 780 2000 0 0 {name=l328 lab=q1}
C {lab_pin.sym} 820 2030 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l330 lab=vss}
C {nfet.sym} 1000 2000 0 0 {name=Nz6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1970 0 0 {name=l331 lab=clr}
C {lab_pin.sym} 980 2000 0 0 {name=l332 lab=up}
C {lab_pin.sym} 1020 2030 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l334 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=Cza value=\{0.1f*cfac\} m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l335 lab=za}
C {lab_pin.sym} 1200 2030 0 0 {name=l336 lab=vss}
C {capa.sym} 1400 2000 0 0 {name=Czb value=\{0.1f*cfac\} m=1}
C {lab_pin.sym} 1400 1970 0 0 {name=l337 lab=zb}
C {lab_pin.sym} 1400 2030 0 0 {name=l338 lab=vss}
C {capa.sym} 1600 2000 0 0 {name=Cdn value=\{0.1f*cfac\} m=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l339 lab=dn}
C {lab_pin.sym} 1600 2030 0 0 {name=l340 lab=vss}
