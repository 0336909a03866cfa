# read_slang refused loop_cosim

- Seen: `yosys -p "read_slang rtl/*.sv --top loop_cosim"` stopped with
  "unsynthesizable timing control" at `assign #20 dout = ...`.
- Cause: the 20 ps clock-to-output delay of the co-simulation wrapper is not synthesisable,
  and a flow that reads every file of rtl/ reads loop_cosim too.
- Fix: the delay stands under `ifndef SYNTHESIS` (read_slang defines SYNTHESIS); synthesis
  reads a plain assignment. frac_acc and residue_mod have no delay at all.

**Run.** A development run of 2026-12-18, before 21:57 UTC, on the working tree that commit ca7311c took (the fix with this note), logic.
