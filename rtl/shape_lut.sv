`timescale 1ps/1ps
// shape_lut: the shape-mismatch pre-correction of deltatile (Meninger, "Low Phase Noise, High
// Bandwidth Frequency Synthesis Techniques", section 4.2.5).
//
// The charge that the k units on phi1 take away is not exactly k Iu Tv: the units' charge bends
// with k and with the residue's place in the period (the pfddac charge bench measures it), while
// the quantization error it cancels is a straight line in the residue. A table indexed by the
// residue's top LUT_AW bits adds a signed correction corr, in 1/2^CORR_FRAC of a unit, to the
// split x of residue_mod, so that the mean cancellation charge follows the error.
//
// The 2^LUT_AW entries are registers of regs (LUT_0 .. LUT_15), loadable through the register
// port; their reset value is 0, so the table does nothing until it is written. en = 0 gives 0.
// Combinational: residue_mod samples corr with the residue, on the falling edge of clk_ref.
// Parameters (defaults): LUT_AW = 4 (16 entries), CORR_W = 8 (+-0.5 unit in 1/256).

module shape_lut #(
    parameter int LUT_AW = 4,
    parameter int CORR_W = 8
) (
    input  logic                     en,
    input  logic [15:0]              residue,
    input  logic [CORR_W*(2**LUT_AW)-1:0] table_flat,   // entry i in bits [CORR_W*i +: CORR_W]
    output logic signed [CORR_W-1:0] corr
);

    logic [LUT_AW-1:0] idx;
    assign idx  = residue[15 -: LUT_AW];
    assign corr = en ? $signed(table_flat[CORR_W*idx +: CORR_W]) : '0;

endmodule
