# Loop bench: the preset ran the ring 1000 ppm away from the loop

**What broke.** In the first whole-loop run at tt the mean control voltage at lock was 0.40311 V
against a preset of 0.40262 V: the loop started about 1000 ppm off frequency, which its slow
integral path (the zero at 0.68 MHz) carries far into the measuring window.

**Cause.** The preset's ring deck held vctrl from a source through 1 kohm, the loop holds it
through the filter's 100 ohm from 12.6 pF, and the ring's own edges kick vctrl through that
impedance and move its frequency. Measured at 0.40262 V, band 4: 1 kohm +27 ppm against the
channel, an ideal source on vctrl -1080 ppm, the lpf cell with the source on its pump node
-1000 ppm; at 0.40311 V the lpf cell gives -33 ppm. The solver options and step of the preset
deck also differed from the loop's, and the ring's frequency moves with the step (700 ppm from
a largest step of 5 ps to 6.2 ps).

**Fix.** The preset deck drives the ring through the lpf cell itself (the source on cp, hold
off), with the loop deck's solver options and largest step, the ratio bits through drvi as in
the loop, and times 36 periods (not 8) near the channel, to 2e-5.

**Run.** A development run of 2026-12-19, before 00:28 UTC, on the working tree that commit 74ff88a took (the fix with this note), schematic.
