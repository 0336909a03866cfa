`timescale 1ps/1ps
// div_count: the divider-edge counter of deltatile, seen from the reference domain.
//
// Structure
//   A W-bit Gray-code counter counts the rising edges of clk_div (phi0) in its own domain. The
//   reference domain samples it on the falling edge of clk_ref through two flops and turns it
//   back to binary. Only one bit of a Gray code changes per count, so a sample taken while the
//   counter moves reads either the old or the new count, never a mixture: the count seen from
//   the reference domain is off by at most one edge, and never by more. In lock phi0 leads the
//   rising reference edge by about half a nanosecond, so the falling edge samples far from any
//   change.
//
//   band_search and lock_det take differences of cnt over windows of reference cycles: the
//   number of divider edges in the window, to within one. W = 10 bits holds any window up to
//   1023 cycles (the difference is taken modulo 2^W).
//
// Reset (asynchronous, active low): rst_div_n (the clk_div domain's, from rtl/rst_sync.sv:
// asserted with rst_n, released on the second clk_div edge after it) for the counter, rst_n for
// the synchronizer; both at 0.

module div_count #(
    parameter int W = 10
) (
    input  logic         clk_div,   // phi0, rising edge counted
    input  logic         clk_ref,   // reference; the sample is taken on its falling edge
    input  logic         rst_n,     // the clk_ref side's
    input  logic         rst_div_n, // the clk_div side's (the reset synchroniser's)
    output logic [W-1:0] cnt        // divider edges so far, binary, in the clk_ref domain
);

    logic [W-1:0] bin_d, gray_d;    // clk_div domain
    logic [W-1:0] s1, s2;           // synchronizer, clk_ref domain
    logic [W-1:0] bin_r;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            bin_d  <= '0;
            gray_d <= '0;
        end else begin
            bin_d  <= bin_d + 1'b1;
            gray_d <= (bin_d + 1'b1) ^ ((bin_d + 1'b1) >> 1);
        end
    end

    // s1, the flops that take the Gray code from the other domain, is a capture register of its
    // own (u_s1, rtl/cdc_capture.sv); s2 takes s1 within the clk_ref domain
    cdc_capture #(.W(W), .FALL(1'b1)) u_s1 (.clk(clk_ref), .rst_n(rst_n), .en(1'b1), .d(gray_d), .q(s1));

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) s2 <= '0;
        else        s2 <= s1;
    end

    // Gray to binary: bit i is the XOR of the Gray bits from i up.
    for (genvar i = 0; i < W; i++) begin : g_bin
        assign bin_r[i] = ^s2[W-1:i];
    end
    assign cnt = bin_r;

endmodule
