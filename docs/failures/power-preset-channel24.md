# Power bench: the loop preset stopped at channel 24

**Symptom.** `signoff sim signoff/deltatile.toml power --corner tt --at frac=24.0` (CI1, the record
of runs, and development runs of 2026-12-19 07:30 to 11:30 UTC) failed in loopdeck::preset: "the
lock probe's first divider edge (3.035e-09 s) is far from the ring deck's (4.353e-09 s)": eight
VCO periods early, then both dividing by 24.

**Cause.** The divider's start from uic, not the logic's reset ratio (rtl/ctrl_cosim.sv with N = 24
holds ratio at 24 in reset and after it). The mmd's last cell takes ratio3 on a transmission gate
that is open while its state a is high, onto the node pl that decides the swallow; from uic a sat
near 0.3 V for some 50 ps and the gate was half open. In the preset's ring deck the ratio bits come
from drivers tied to the rails and pl charged to 0.52 V by 21 ps; in the lock probe they come from
the co-simulated logic, whose outputs start at 0 and take their first values at d_cosim's delay
(20 ps), so every ratio bit was 0 until 23 ps, the gate closed with pl at 0.1 V, and the first cycle
took no swallow: 16 VCO periods where the ring deck's took 24. benches/dev/mmd_start.tcl (tt, band
6, the ring at 6.0 GHz for every N) found the first edges 4.0 periods apart at N = 12 to 15 and 20
to 23, 8.0 at N = 24, and together (0.2 ps) at N = 16 to 19, where ratio2 and ratio3 are 0.

**Fix.** The decks start with the divider's ratio gates closed on the bits of the reset ratio N
(loopdeck::mmd_ic, with tests): m1 and m2 low, mb1 and mb2 high, mmd_last's a low with ab and a_y
high, and each held bit pl at the bit of N, in the preset's ring decks and the loop deck alike.
With it benches/dev/mmd_start.tcl gave the same first edge from the rails and from the logic at
every N from 12 to 24 (within 0.3 ps). At 16+1/8 the preset is unchanged: band 4, icode 6, lock
offset 530.38 against 530.33 ps, vctrl0 0.404649 V in both; the loop bench's start moves by 0.1 ps.

**Run.** A development run of 2026-12-19 11:51 to 12:05 UTC on commit 7e87712, schematic (the
power bench, tt, channel 24.0): the preset ran (band 6, icode 4, vctrl0 0.38104 V), and over 32
reference periods after 4 from the lock point power_mw 0.6771 (the specification's limit 30 mW):
vco 0.534, outbuf 0.113, mmd 0.0117, pfddac 0.0079, bias 0.0052, retime 0.0049, refbuf 0.00014,
lpf 1.9e-7 mW; lock_ppm_window 89.9 ppm; 527 transistors, 149 ns; cpu_s 775.7.
