# Noise bench: an echoed value split by a note on the error stream

**What broke.** After vco_stage's devices were drawn as parallel instances (N1 and N2 as 4 x 64
fins, N4 and N6 as 5 x 5, N3 as 8 + 8 + 7, N5 as 3 x 6), the model bench at tt stopped in the
noise estimate's stage measurement with "noise: the log has no value for t_12_n4_5" (model bench
run of 07:33 UTC), and printed no jitter_ps.

**Cause.** Not the devices' names: the measurement already took every instance of the cell from
the netlist (24 devices, each with its own transfer). Its deck echoes one transfer a device a bias
point (864 lines), and the deck runner writes ngspice's standard output and error into one log.
The output is buffered (written in blocks), the error stream is not: the notes of dynamic gmin
stepping, which the operating point of the next bias point printed on the error stream, landed
at a block's boundary, inside the line "t_12_n4_5 = -0.69227", which the log then held as
"t_12_" and, further on, "n4_5 = -0.69227". With six devices the log was small enough that no
boundary fell on an echoed line.

**Fix.** The noise bench redirects every echo line of its decks into a values file of the deck's
own (`echo ... >> NAME.val`) and reads the values from it; the file is removed before each run, a
deck with echo lines that leaves none fails, and a name given twice fails. The log is still read
for errors and a finished analysis. The stage's devices are read strictly (any element of the
cell other than a device or a capacitor, a device without l= or nfin=, a name given twice or a
continuation line fails), and reported by parallel set: the instances on the same nodes with the
same model and length, their noise added in power.

**Run.** A development run of 2026-12-19 07:33 UTC on the working tree that commit d1ccbbf took (the fix with this note), model (the noise estimate) on the schematic blocks.
