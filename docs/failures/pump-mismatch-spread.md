# The pump's currents spread by 22 to 75 % under the specification's mismatch

**What broke.** The model bench's unit spread (30 fixed seeds, every transistor instance of the
bias, the sixteen units and the up source with its own delvtrand of 15 mV sigma, runs of
2026-12-19 at tt, ss and ff) measured, at one sigma: a unit's current against its seed's sixteen
27.8 % (tt), 22.4 % (ss), 33.9 % (ff); the up source against sixteen units 60.7 %, 46.6 %, 75.4 %;
the seeds' mean unit current (the bias) 59.0 %, 48.2 %, 69.1 %.

**Cause.** Every current of the pump is set by a single instance in or near weak inversion: the
unit's 2-fin source, the up source's 250 fins, the bias's diodes N17 and N19 and its mirror N18,
and the beta multiplier's pair N1/N2 with only 68 mV across R1. Fins do not average an
instance's offset; in weak inversion 15 mV moves a current by 40 % or more.

**What it does.** The units' spread reaches the fractional spur through the DAC (the model bench
draws its seeds' units; the dynamic matching shapes it, see frac_spur); the up source's moves the
lock point Iup Tup' / (16 Iu), and with it where bb decides against the lock range; the bias's
moves the loop's bandwidth from die to die. **Not fixed**: the resizing (several instances where
one stands, more voltage across R1) is not drawn; it stands in signoff/pending as pump_matching.
