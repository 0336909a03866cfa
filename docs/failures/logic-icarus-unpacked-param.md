# Icarus refused the per-band table

- Seen: `iverilog -g2012` stopped on rtl/icode_table.svh, included by regs and deltatile_ctrl:
  "sorry: unpacked array parameters are not supported yet" (Icarus 13), then syntax errors.
  Yosys (read_slang) and Verilator read the same file.
- Cause: the table is one `localparam logic [3:0] ICODE_TABLE [0:7] = '{...}` line, an unpacked
  array parameter, which Icarus does not implement; every simulation of the logic (the loop
  bench's d_cosim, the logic bench) runs in Icarus.
- Fix: scripts/icode_pack.py writes rtl/icode_table_pkd.svh, the same codes as one packed
  32-bit localparam, from that line (the regexp that the model and the benches use), and the
  logic includes that file. The table stays the one source: tests/rtl/run.tcl and the logic
  bench run `scripts/icode_pack.py --check` and fail when the packed copy differs from it (it
  did, once, when the table's codes changed: the check caught it).
- The include is `icode_table_pkd.svh`, found with `-I rtl` (every compile of the logic passes it;
  read_slang also finds it beside the including file).

**Run.** A development run of 2026-12-19, before 06:19 UTC, on the working tree that commit d85a161 took (the fix with this note), logic.
