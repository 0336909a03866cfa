# lock_all at ss with the wire load doubled: 20.29 ppm against 20

**What the sweep showed.** With wire_c doubled (0.3e-15; the wire-load sweeps of 2026-12-19, the
first from 16:33 UTC on commit 380e31d, the second from 17:19 UTC on commit 6dc993d; the loop deck
is the same in both) the loop bench at ss printed lock_ppm = 20.29 (limit 20), from a first phase
error of 62.3 ps at the PFD. At 0.15 fF the same bench printed 17.91 ppm from 58.2 ps (CI4, commit
d778707, the same design as the second sweep; CI3 printed the same). At tt the figure went from 13.42 to 12.93 ppm, at ff
from 2.40 to 0.56 ppm. docs/wireload.md gives both runs' figures side by side.

**Cause.** The figure is the mean frequency error over the run's last 64 reference periods, and at
ss that error is what is left of the bench's own start: the loop starts with the reference placed
43 ps after the lock probe's estimate of the lock point, so with a first phase error of 50 to 80 ps,
and runs 40 periods (160 ns) before the window. The loop at ss has the least bandwidth of the
three corners (3.6 MHz least over the channels in the model at 0.30 fF) and its filter's zero
(R1 C1 = 1158 ohm x 960 pF = 1.1 us at ss) leaves a slow tail that decays little in 160 ns; the
figure follows the start's phase error (17.91 ppm from 58.2 ps, 0.31 ppm a ps; 20.29 from 62.3 ps,
0.33 ppm a ps). The doubled load moved the lock point (the probe's estimate 565.4 ps after phi0 at
ss) and with it the start's phase error by 4 ps; the loop itself locks (the ratio's mean over the
window 16.12308 for 16.125, the split k changed in all 64 periods, ref_spur -49.4 dBc).

**Not fixed yet.** A fix is one of: a start with the fast-lock mode (the logic's FAST register;
the loop bench holds it off), a longer run before the window (the slow tail needs several hundred
ns more at ss, about a third more of the bench's processor time at every corner), or a bandwidth
held more equal over the corners (the pump current table is one per band, the same at every
corner). None was tried in this run; the row stands in signoff/pending as wireload_lock_all.
