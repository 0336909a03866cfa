* pfddac: the PFD/DAC of deltatile, an offset tri-state phase detector whose down current is
* sixteen unit elements split between two divider phases (Meninger, Low Phase Noise, High
* Bandwidth Frequency Synthesis Techniques, 4.1 and 5.4.3).
*
* Ports: ref phi0 phi1 k0 ... k15 vbn vbp vbd cp bb vdd vss
*   ref        the 250 MHz reference (rising edges compared)
*   phi0, phi1 the retimed divider edge and the same one VCO period later (rising edges compared)
*   k0..k15    the thermometer split: unit i is timed by phi1 when k_i = 1, by phi0 when k_i = 0;
*              k changes on the falling edge of ref, while no unit conducts
*   vbn, vbp   the unit current's gate voltages from bias (down units, up source)
*   vbd        the bias's reference gate voltage, icode-independent, for the reset delay
*   cp         the pump output, into the loop filter
*   bb         bang-bang sample, held one reference period: 1 when the ref edge came before phi0
*              delayed by a replica of the up pulse width, 0 when the delayed phi0 came first
*
* Structure: pfd (flops, reset delay, down and up drives, bb), sixteen dac_unit, one up_src.
* Per comparison the net charge into cp is
*     Q = 16 Iu (t_ref - t_phi0) - k Iu Tv - Iup Tup - (a fixed charge of the switches)
* with Iup = 16 Iu, so in lock t_ref - t_phi0 = Tup' + (k/16) Tv, where Tup' is the up pulse width
* plus the fixed charge's share. Iu = I0 (icode + 1), I0 about 0.49 uA at tt (see bias).
*
* Transistors: pfd 81, dac_unit 6 x 16 = 96, up_src 2: 179 (bias 20 more).
* Simulated, pre-layout with the wire load on every net: the pump's DC control window at tt, ss
* and ff, and the charge per comparison against t_ref - t_phi0 and k (ideal 250 MHz stimulus
* through 1 kohm, cp held at 0.35 V) at tt for k = 0, 4, 8, 12, 16 and at ss and ff for
* k = 0 and 16. Not simulated: mismatch, noise, the closed loop.

*
* The charge per comparison against k, measured by the model bench's charge deck
* (benches/model/charge.tcl: this level above bias, ideal 250 MHz stimulus through 1 kohm, Tv =
* 250 ps, cp held at mid-window, k = 0, 8, 16 at t_ref - t_phi0 = 400 and 850 ps, largest step
* 2 ps at ff and 5 ps at tt and ss), runs `signoff sim signoff/deltatile.toml model` of
* 2026-12-19 (tt 06:28 UTC, ss 06:46, ff 06:52 UTC) on the working tree of commits 658cfd9 to
* 48bb0d5; schematic:
*                          tt (icode 5)    ss (icode 4)    ff (icode 5)
*   16 Iu (transient)      45.93 uA        42.97 uA        46.17 uA
*   lock point, k = 0      546.9 ps        567.6 ps        494.9 ps
*   up pulse Tup           508.0 ps        523.6 ps        443.6 ps
*   DAC gain               1.040           1.068           1.081      (charge a unit of k / Iu Tv)
*   bend at k = 8          -0.095          +0.017          -0.188     (units of Iu Tv, from the line
*                                                                       through k = 0, 8, 16)
*   fixed charge           +1.79 fC        +1.89 fC        +2.37 fC   (q(k = 0) + 16 Iu d - 16 Iu Tup)
*   cancellation pulse     centroid 121 ps, 221 ps wide; 145 ps, 228 ps; 136 ps, 230 ps after phi0
*                          (a rectangle from phi0 to phi1: 125 ps and 250 ps)
*   bb decides between     540 and 560 ps  520 and 560 ps  440 and 480 ps  (the earlier replica)
* So the DAC over-cancels by 4 % (tt) to 8 % (ff): the units on phi1 lose less than Iu Tv, the
* switches' charge at phi1 (the pulse is narrower than Tv by about 25 ps, its edges carry spikes
* of both signs) adding to the units' own; and the cancellation's charge sits at the same time in
* the period as a rectangle's (the centroid within 20 ps of Tv / 2), so the shape mismatch left is
* the error's own (16 units for r Tv against k units for Tv). In the loop at tt phi1 follows phi0
* by 246.0 ps against a VCO period of 248.1 ps (0.8 % short), so the loop's cancellation gain is
* about 1.04 x 0.992 = 1.03: an uncancelled first-order residue of 3 % of the whole, the cause of
* the 31.25 MHz ripple that the loop bench sees at 16+1/8 (-49.3 dBc), which the DAC-gain trim
* is there to take out. Mismatch (the model bench's 30 seeds, 15 mV a transistor instance): see
* dac_unit, up_src and bias.
* bb: the earlier replica decided at or before the lock point of k = 0, outside what t_ref - t_phi0
* spans in lock; the pfd cell's replica now has four 1-fin starved devices onto 0.6 fF x cfac (see
* pfd). The same charge deck with a bb sweep of 440 to 700 ps in 20 ps steps, 2026-12-19 08:38 to
* 08:47 UTC on the working tree of commit 082fb6f with that pfd, schematic: bb decides between
* 580 and 600 ps at tt (lock point 549.4 ps, Tup 507.2 ps), 580 and 600 ps at ss (567.4, 522.1),
* 540 and 560 ps at ff (494.7, 442.5): 41, 23 and 55 ps after the lock point.
* A whole die's mismatch (the model bench's die table, benches/model/die.tcl: every transistor of
* bias, pfd, units and up source drawn, 30 seeds): the pfd's reset leaves q0 set after every
* reset on some dies (seeds 4 and 5 at tt), and the decision point less each die's own lock point
* spreads far beyond the lock range (docs/failures/pfd-die-mismatch.md).
*
.subckt pfddac ref phi0 phi1 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 vbn vbp vbd cp bb vdd vss
Xpfd ref phi0 phi1 vbd up upb dn0 dn1 bb vdd vss pfd
Xu0 dn0 dn1 k0 vbn cp vdd vss dac_unit
Xu1 dn0 dn1 k1 vbn cp vdd vss dac_unit
Xu2 dn0 dn1 k2 vbn cp vdd vss dac_unit
Xu3 dn0 dn1 k3 vbn cp vdd vss dac_unit
Xu4 dn0 dn1 k4 vbn cp vdd vss dac_unit
Xu5 dn0 dn1 k5 vbn cp vdd vss dac_unit
Xu6 dn0 dn1 k6 vbn cp vdd vss dac_unit
Xu7 dn0 dn1 k7 vbn cp vdd vss dac_unit
Xu8 dn0 dn1 k8 vbn cp vdd vss dac_unit
Xu9 dn0 dn1 k9 vbn cp vdd vss dac_unit
Xu10 dn0 dn1 k10 vbn cp vdd vss dac_unit
Xu11 dn0 dn1 k11 vbn cp vdd vss dac_unit
Xu12 dn0 dn1 k12 vbn cp vdd vss dac_unit
Xu13 dn0 dn1 k13 vbn cp vdd vss dac_unit
Xu14 dn0 dn1 k14 vbn cp vdd vss dac_unit
Xu15 dn0 dn1 k15 vbn cp vdd vss dac_unit
Xup upb vbp cp vdd vss up_src
.ends pfddac
