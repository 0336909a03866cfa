// icode_table.svh: the per-band pump-current table of deltatile, the reset values of the
// registers ICODE_B0 .. ICODE_B7. The pump's unit current is I0 x (icode + 1) (spice/bias), and
// the code of each band is chosen so that the closed-loop bandwidth stays near 5 MHz over the
// band's ring gain. This file is the one table: the logic takes its reset values from it, and the
// phase-domain model (model/) and the transistor benches read the same line; none copies it.
//
// The numbers are not the generator's current proposal. model/icode_table.py --write (each
// band's code keeps the model's bandwidth nearest 5 MHz over the channels that pick the band at
// any corner) wrote them at commit fbf1fc9 (2026-12-19) from the model/params_*.json of then
// (the model bench of 2026-12-19 06:28 to 07:10 UTC at tt, ss and ff); model/params_*.json were
// made again since (now from T15, commit 53f6110) and the table was kept as it stands, outside
// its generator: on today's parameters the generator proposes 6 7 7 5 5 4 4 3 (bands 2 to 5
// differ; signoff/pending icode_table_stale). The loop rows are met with this table (W23).
//
// Format (read by model/ and benches/ as written): one line, the codes of bands 0 to 7 in order.
localparam logic [3:0] ICODE_TABLE [0:7] = '{4'd6, 4'd7, 4'd8, 4'd6, 4'd6, 4'd5, 4'd4, 4'd3};
