# Model: a 5 % hop within one band took over 1 us toward the band's ends

**Symptom.** settle_hops (the model bench over every 5 % hop within one band, each channel 3.0 to
6.0 GHz by 100 MHz up and down, every band whose window holds both, the fast-lock mode as shipped)
on the filter of R1 965 ohm, C1 800 pF and the table 5 6 6 5 5 5 6 5 (development runs of
2026-12-24 04:37 UTC, the bench of commit 0c4692f on the design of commit f16e647, model): 55 of
155 hops over 1 us at tt (two not settled), 11 of 85 at ss (the slowest 2780 ns), 48 of 229 at ff
(one not settled); each slow hop has a channel within about a quarter of its band's reach from an end.
The settle row's one hop, 16+1/8 up 5 %, took 880, 876 and 884 ns.

**Cause.** In the fast-lock mode the pump's sixteen units at icode 15 (some 106 uA at tt) charge C1
to the new channel's control voltage; with 800 pF the integral path's natural frequency was near
1.2 MHz at mid-window, so the 185 cycles ended short of the channel and the rest settled along the
772 ns zero. Toward a band's ends the ring's gain falls, and the loop's with it (band 6 at tt, a
17-point curve on the model bench's ring deck: 0.8 GHz/V at vc_lo, 5.1 at 0.22 V, 13.1 at
mid-window, 5.9 at vc_hi). The switch back moves the mean of cp's ripple by some 0.6 mV (the
comparisons' dip on C2 goes with the current), a step that the normal loop then takes back.

**Attempts** (the model on the model bench's parameters, each candidate put in; scratch scans of
2026-12-24 04:40 to 05:40 UTC; hops over 1 us at tt, ss, ff).
1. Registers and R5 alone, C1 800 pF: R5 230 to 900 ohm, 150 to 250 cycles, and a stepped switch
   back (the code one step down every 4 to 12 cycles): none better (185 cycles 45, 11, 43; 250
   cycles put every hop over 1 us, its own switch back coming too late).
2. C1 200 pF, R1 1.5 kohm, R5 1.1 kohm, the generator's table 3 3 3 3 3 3 3 3: in the model 2, 0
   and 12. On transistors the loop bench's lock probe failed its fit at all three corners (step
   per unit of k 1.234, 1.403 and 1.259 of Tv/16 against its bounds 0.8 to 1.2; about 1.04 at
   icode 5): at icode 3 the PFD/DAC's charge leaves its line (development runs of 2026-12-24 05:20
   UTC, schematic). Not taken: the codes must stay at 5 or more.
3. C1 300 pF, R1 1 kohm, R5 800 ohm, the table 5 5 5 5 5 5 5 4, FAST as before (commit 7e8266a;
   its parameters commit 5834f74): 10 of 155 at tt (one not settled), none of 85 at ss
   (settle_hops_ns 928), 32 of 229 at ff (one not settled); bandwidth 3.44 to 6.65 MHz and at
   most 1.55 dB of peaking over the fifteen points, jitter 2.74 ps, frac_spur -47.81 / -44.30 /
   -48.97 dBc (development runs of 2026-12-24 05:45 UTC, model). On transistors (W30) lock_ppm
   6.86, 13.21 and 5.54, ref_spur -44.77, -47.94 and -39.84 dBc, model_step 5.43, 0.77 and
   3.86 %, with 160 settling periods in the loop bench (the deck's start decays along the new
   zero, benches/loop.tcl). Taken; the pump's one unit at ff now 10.6 % (pump_matching).

**Left.** The hops still over 1 us have a channel within 5 % (tt) or 15 % (ff) of its band's reach
from an end, where the ring's gain falls below 4 to 6 GHz/V. A cure wants more fast-mode current than icode 15
gives, the PFD/DAC on its line below icode 5, or a ring whose gain holds over the window.
