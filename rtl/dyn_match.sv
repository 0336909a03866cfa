`timescale 1ps/1ps
// dyn_match: dynamic matching of the sixteen unit elements of deltatile's PFD/DAC (Meninger,
// "Low Phase Noise, High Bandwidth Frequency Synthesis Techniques", section 4.2.3).
//
// Unit i takes phi1 when k[i] = 1. With a thermometer code the same units always take phi1, so
// their mismatch gives an error that follows q, and with it the quantization pattern: a spur.
// Data-weighted averaging rotates the selection: the q units that take phi1 are the q that
// follow the last one used, cyclically,
//
//     k = the q bits from ptr upwards (mod 16),    ptr <- (ptr + q) mod 16,
//
// so every unit is used equally often over a few cycles and the error of the unit mismatch is
// first-order shaped, to high frequency where the loop filters it. en = 0 (a register bit) gives
// the plain thermometer, k[i] = 1 for i < q, with ptr held at 0.
//
// q_next is residue_mod's next q (0..16); k and ptr are registers on the falling edge of
// clk_ref, loaded together with residue_mod's q, so k is a clean flop output.
// Reset (asynchronous, active low): k = 0, ptr = 0.

module dyn_match (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  q_next,
    output logic [15:0] k
);

    logic [3:0]  ptr;
    logic [15:0] therm;
    logic [31:0] dbl;
    logic [15:0] rot;

    always_comb begin
        for (int i = 0; i < 16; i++) therm[i] = (5'(i) < q_next);
    end
    // rotate left by ptr: bit (ptr + j) mod 16 = therm[j]
    assign dbl = {therm, therm} << ptr;
    assign rot = dbl[31:16];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            k   <= 16'd0;
            ptr <= 4'd0;
        end else if (en) begin
            k   <= rot;
            ptr <= ptr + q_next[3:0];   // q = 16 leaves ptr where it was
        end else begin
            k   <= therm;
            ptr <= 4'd0;
        end
    end

endmodule
