// icode_table.svh: the per-band pump-current table of deltatile, the reset values of the
// registers ICODE_B0 .. ICODE_B7. The pump's unit current is I0 x (icode + 1) (spice/bias), and
// the code of each band is chosen so that the closed-loop bandwidth stays near 5 MHz over the
// band's ring gain. This file is the one table: the logic takes its reset values from it, and the
// phase-domain model (model/) and the transistor benches read the same line; none copies it.
//
// The numbers are the generator's: model/icode_table.py --write (each band's code keeps the
// model's bandwidth nearest 5 MHz, the least of the largest |ln(bw / 5 MHz)|, over the channels
// that pick the band at every point given) on the committed parameters, model/params_tt.json,
// params_ss.json, params_ff.json and the ten crossings of the supply's and the temperature's ends
// in model/params_range/ (tests/test_icode_table.py holds the table equal to its proposal).
//
// Format (read by model/ and benches/ as written): one line, the codes of bands 0 to 7 in order.
localparam logic [3:0] ICODE_TABLE [0:7] = '{4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd4};
