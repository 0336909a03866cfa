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
* Transistors: pfd 72, dac_unit 6 x 16 = 96, up_src 2: 170 (bias 20 more).
* Simulated, pre-layout with the wire load on every net: the pump's DC control window at tt, ss
* and ff, and the charge per comparison against t_ref - t_phi0 and k (ideal 250 MHz stimulus
* through 1 kohm, cp held at 0.35 V) at tt for k = 0, 4, 8, 12, 16 and at ss and ff for
* k = 0 and 16. Not simulated: mismatch, noise, the closed loop.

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
