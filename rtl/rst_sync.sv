`timescale 1ps/1ps
// rst_sync: the reset synchroniser of deltatile's clk_div domain.
//
// rst_n (asynchronous, active low) is released by the tile in the clk_ref domain, so its rise
// keeps no phase to clk_div (phi0): a register of the clk_div domain released by it directly
// could see the rise within its recovery window and take either its reset value or its next
// state, and two registers of one word could take different ones. Here the fall of rst_n clears
// both flops at once (every clk_div register is reset with no clock), and the rise reaches the
// domain through the two flops s1, s2 on clk_div's rising edge: rst_div_n rises just after the
// second clk_div edge after rst_n rose, from a flop (s2) whose input (s1) has had a whole
// clk_div period to settle. Every clk_div register takes rst_div_n as its asynchronous reset.
//
// s1 (edge1) is 1 from the first clk_div edge after the release: deltatile_ctrl reads it for the
// residue of the accumulator's first update (rtl/deltatile_ctrl.sv, "Reset"), a word whose only
// reader is the clk_ref domain's falling-edge register, asynchronous at that time anyway.
// Reset: s1 = s2 = 0 (rst_div_n = 0, edge1 = 0).

module rst_sync (
    input  logic clk_div,
    input  logic rst_n,      // asynchronous, active low, released in the clk_ref domain
    output logic rst_div_n,  // asserted with rst_n, released on the second clk_div edge after it
    output logic edge1       // the first flop: 1 from the first clk_div edge after the release
);

    logic s1, s2;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= 1'b0;
            s2 <= 1'b0;
        end else begin
            s1 <= 1'b1;
            s2 <= s1;
        end
    end

    assign rst_div_n = s2;
    assign edge1     = s1;

endmodule
