// STAND-IN, development only: a behavioural stand-in for the accumulator and the thermometer
// code k of the project's logic (frac_acc and residue_mod in rtl/), used by the behavioural
// development loop until that RTL exists. Not synthesisable logic, not the product.
//
// First-order accumulator of F = F_NUM / 256 clocked on the rising edge of phi0: its carry makes
// the ratio of the next divider cycle N or N + 1; its residue acc / 256 is the phase by which the
// next phi0 edge comes early, in VCO periods. k is the residue truncated to 0..15 units (exact for
// F = 1/8: residues 0, 2, ..., 14 units), written as a thermometer on the falling edge of the
// reference, half a reference period after the comparison that used the previous k and before
// the next phi0 edge. SPLIT = 0 holds k at 0 (no cancellation: a plain fractional-N loop);
// SPLIT = 2 writes the residue one comparison late (a misaligned k, to show that the deck
// catches a split that does not belong to its divider edge).
`timescale 1ps/1fs
module standin_acc #(parameter N_INT = 16, parameter F_NUM = 32, parameter SPLIT = 1) (
    input  wire        phi0,
    input  wire        ref_clk,
    output reg  [4:0]  ratio,
    output reg  [15:0] k
);
    reg [7:0] acc, acc_late;
    reg [8:0] sum;
    integer i;
    initial begin
        acc = 8'd0;
        acc_late = 8'd0;
        ratio = N_INT[4:0];
        k = 16'd0;
    end
    always @(posedge phi0) begin
        sum = {1'b0, acc} + F_NUM;
        acc <= sum[7:0];
        ratio <= N_INT[4:0] + sum[8];
    end
    always @(negedge ref_clk) begin
        acc_late <= acc;
        for (i = 0; i < 16; i = i + 1)
            k[i] <= (SPLIT == 1) ? (i < acc[7:4]) : (SPLIT == 2) ? (i < acc_late[7:4]) : 1'b0;
    end
endmodule
