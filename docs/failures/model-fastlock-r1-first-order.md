# Model bench: R1 read to first order stopped the bench on a filter drawn otherwise

**What broke.** In CI2 (`.ci/run` on a clean clone of commit 985b6e1, 2026-12-19 14:07 UTC) the
planted fault lpf_caps_swapped (the filter's C1 and C2 drawn with each other's values) was not
caught: the model bench stopped at tt with "the lpf cell's R1 with the fast-lock switch off
measures 3297.1 ohm, not the netlist's 965.0", and a bench that stops is no catch.

**Cause.** benches/model/fastlock.tcl read R1 from the real part of the impedance at cp at 10 kHz,
Re Z = (R1 C1^2 + R2 C3^2) / (C1 + C2 + C3)^2, a first-order form that holds only while C1 carries
the network. With C1 at 10.4 pF the R1 branch is a sliver of the admittance there, and the
switches' leakage (a few GOhm across a 19.6 kohm reactance) outweighed it.

**Fix.** The exact inversion at 1 MHz: Y1 = Y - jwC2 - Y3 and R1 = Re(1 / Y1), with C2, C3 and R2
from the netlist, no C1 needed; at 1 MHz the R1 branch is a large share of Y for either drawing.
On CI2's tt netlist (AC decks of 14:55 UTC): R1 off 964.99 ohm, on 238.57 ohm (238.65 by the old
form); with C1 and C2 swapped 964.80 and 238.59 ohm. Tests: tests/test_fastlock.tcl (the swapped
network among them).
