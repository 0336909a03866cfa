# Model bench: the fast-lock measurement's AC deck stopped on a singular matrix at ff

**What broke.** The first deck of benches/model/fastlock.tcl (the lpf cell with cp on an AC
source, an operating point and one AC point at 10 kHz) ran at tt and ss and logged "Warning:
singular matrix: check nodes n.xlpf.n3#t and vdd#branch" at ff, which the deck runner counts as
an error (development run, 2026-12-19 11:37 UTC).

**Cause.** The one of docs/failures/noise-op-thermal-node.md: the thermal node of the idle hold
header N3 (off, no power) has an empty row in the Jacobian at the first Newton step from 0 V.

**Fix.** The deck starts its operating point from a .nodeset near the answer (vctrl and the
filter's inner nodes nz, nf, pu, pd at cp's voltage, holdb at vdd, fastb at the inverse of fast):
no warning at tt, ss or ff, and R1 with the switch on within 2.2 % of the first deck's where that
ran (tt 238.7 ohm at 0.375 V both ways; 0.2 V: 237.0 against 242.2 ohm, the first deck's answer
after gmin stepping).

**Run.** A development run of 2026-12-19 11:37 UTC on the working tree that commit b39a4ae took (the fix with this note), model on the schematic blocks.
