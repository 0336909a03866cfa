# Model: a 5 % step settles to 100 ppm in 1.5 to 3.4 us, over the specification's 1 us

**What broke.** The model bench's settle_ns (a channel step from 16+1/8 to 5 % above it, band
search off, until the output frequency, averaged over 16 reference periods, stays within 100 ppm)
printed 1584 ns at tt, 1952 ns at ss and 1068 ns at ff with the filter of 965 ohm, 400 pF and
10.4 pF (model bench runs of 2026-12-19, 06:28 to 07:10 UTC); with the filter's C1 at 800 pF and
the third pole (R2 1 kohm, C3 1.6 pF) the model gives 2584, 3404 and 1948 ns on the same
parameters.

**Cause.** The pump slews C1 for about 200 ns (25 mV of control voltage at about 47 uA), the
phase error at the detector reaches 1.7 ns, and the loop pays it back along its slow mode, the
filter's zero (R1 C1 = 386 ns at tt with 400 pF, x 1.44 at ss where R and C are both 1.2 times):
the frequency error falls below 100 ppm only when the phase error has fallen to about
100 ppm x R1 C1. More pump current hardly helps (icode 5 to 9 at tt: 1584 to 1412 ns).

**Tried (model/filter_scan.py and the same scan over loop designs of 52 to 65 deg and 4.5 to
6 MHz, the per-band codes chosen anew for each).** A faster zero brings tt under 1 us (916 ohm,
214 pF, 14.2 pF: 804 ns at tt) but not ss (1188 ns), and the phase margin it costs puts the
peaking over 2 dB at tt's low-gain channels before ss settles within 1 us (62 deg at 5.5 MHz: tt
1.94 dB, ss 1016 ns; 55 deg at 5 MHz: ss 988 ns, tt 2.36 dB): with one filter for every band and
a bandwidth that moves by a factor of two within a band, no design in the scan met peaking and
settle at tt and ss together. Not fixed: the row stands in signoff/pending. What would: a loop
gain held flat across a band (a code per channel rather than per band), or a filter whose zero
follows the step (a larger pump current or a smaller R1 C1 while the channel hops).
