# Loop: the phase error's slow tail kept the lock error above 20 ppm

**What broke.** With the bias and start-up fixed, the whole loop at tt pulled a phase error of
56 to 124 ps in within about 100 ns, overshot by 7 to 17 %, and then crept back along a slow
tail: lock_ppm (the mean frequency over the last 64 reference periods) was 42 ppm with 64
periods of settling after 124 ps, 22 ppm after 76 periods from 61 ps, and 20.4 ppm after 84
periods from 56 ps with the filter at 5.5 MHz. Runs of up to 200 periods showed the tail decaying
with about 250 ns (5 MHz design), the zero's R1 C1.

**Cause.** The tail is the integral path of a type II loop paying back the charge of the
overshoot through the filter's zero. The loop on transistors overshot more than the model of its
design (17 % against 13 % at 5.5 MHz), as the model does at about 0.75 of the design's gain, so
its tail was larger than designed. A wider loop (6 MHz) shortened the tail only a little and put
the reference spur at -35.5 dBc.

**Fix.** C1 raised to 400 pF and R1 to 965 ohm with C2 kept at 10.4 pF (the spur): at the
transistors' gain about 4.8 MHz and 71 deg of margin, 9 % overshoot. At tt, 76 periods of
settling after 53 ps: 10.2 ppm, the reference spur -36.9 dBc.

**Run.** A development run of 2026-12-19, before 03:22 UTC, on the working tree that commit eff13b8 took (the fix with this note), schematic.
