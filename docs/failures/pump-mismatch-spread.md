# The pump's currents spread by 22 to 75 % under the specification's mismatch

**Symptom.** The model bench's unit spread (30 fixed seeds, every device of the bias, the sixteen
units and the up source with its own delvtrand of 15 mV sigma) in CI1 (the record of runs; the
cells so up to commit f723b99), one sigma at tt, ss and ff: a unit against its seed's sixteen 27.8,
22.4, 33.9 %; the up source against sixteen units 60.7, 46.6, 75.4 %; the seeds' mean unit
current 59.0, 48.2, 69.1 %. The icode law fell at the carries on a die (least step -2.71, -1.61,
-3.94 LSB), and the start-up stayed on under an offset (+45 mV on N1 at tt: N7 injecting 197 nA).

**Cause.** Every current was set by a single instance in or near weak inversion (the unit's 2-fin
source, the up source's 250 fins, the bias's diodes N17, N19 and mirror N18, the beta multiplier
with 68 mV across R1): fins do not average an instance's offset. The up source's spread moves the
lock point L0 = (Iup Tup + qfix) / (16 Iu) away from bb's decision point (docs/failures/
pfd-die-mismatch.md); in the model the trim's spur moves by some 10 dB between 10 and 20 ps of
bb's offset after L0 (-31.3 dBc at 10 ps, -42.5 at 20 ps, equal units: the model study, on
parameters of a development branch that did not land on main), and the units' spread hardly
matters under dynamic matching (-51.9 dBc equal, -50.9 at 10 % at the exact gain). A binary icode
switches groups of 1, 2, 4 and 8 branches: at the 7 to 8 carry the step is the difference of
fifteen independent offsets. A first resizing (resistors under N1 and N17 to N19, the up source as
four instances, R1 258 kohm) was drawn on that branch and not taken; on it the codes deck with
ngspice's own sequence alone stopped on a singular matrix at tt (a rerun of 2026-12-20 13:16 UTC).

**Fix.** Attempt 2, the second resizing (the cells now): a unit four 1-fin instances over 20 kohm
x rfac, the up source sixteen 16-fin instances over 1.625 kohm x rfac, the beta multiplier's
groups as four instances each, N18 four and N19 four instances, the start-up released once the
reference runs; the pump 118 to 247 transistors. Attempt 3: N19 as sixteen instances (the up
source 6.73 / 5.24 / 8.16 % in W14 and W16). The icode branches as sixteen single branches steered
as a thermometer by a tree of 52 pass switches (44 transistors more; tests/test_bias_tree.py):
each step adds one branch. A decoder was not taken for its cost in the loop's transient: the tt
loop deck of W17 with 112 idle transistors added took 90.9 s of processor time for its first 20
ns against 71.6 s (27 % longer; a development run of 2026-12-22 05:37 UTC on the working tree that became
commit ff05f9a, schematic).

**Run.** T14 (the record of runs; the cells with the tree): one unit 8.5 / 6.9 / 9.4 %, the up
source against sixteen units 5.5 / 4.5 / 5.9 %, the seeds' mean unit current 37.7 / 23.7 / 48.9 %
at tt / ss / ff (icodes 5, 4, 7), the law's least step +0.33 / +0.30 / +0.34 LSB, none of 450
falling; an estimate of one sigma from 30 seeds has a standard error of about 13 % of itself. Not
met: the up source at 5 % at tt and ff; what is left is shared about evenly by N18, N19 and the up
source's sixteen instances, and halving it takes four times the instances of each (about 96
transistors more), or cells drawn with m = N (pending pump_matching, parallel_m).
