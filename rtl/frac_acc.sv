`timescale 1ps/1ps
// frac_acc: first-order fractional-N accumulator of deltatile.
//
// Structure
//   A 16-bit phase accumulator adds the fraction word F once per divider cycle, on the
//   rising edge of clk_div (phi0, the divider edge retimed to the VCO). Its carry selects
//   the division ratio of the next divider cycle, ratio = N + carry, so that the mean ratio
//   is N + F / 2^16 exactly. The accumulator content after an update, the residue, is the
//   quantization phase error of the divider edge that ends the cycle the new ratio sets:
//   with the ratio registered at edge m-1 setting the length of cycle m-1 -> m, divider
//   edge m arrives early by residue / 2^16 VCO periods (Meninger, "Low Phase Noise, High
//   Bandwidth Frequency Synthesis Techniques", section 4.1.3: the residue is the phase error
//   in fractions of a VCO period). residue_mod turns it into the PFD/DAC split k.
//
//   The residue leaves through a pipeline of RES_LAG clk_div stages (0, 1 or 2 in the loop). A divider
//   that takes its ratio one cycle after it is presented moves every error by one cycle; the
//   same delay on the residue keeps k aligned with the comparison that it cancels.
//
// Widths
//   f, acc, residue : 16 bits. F / 2^16 is the fraction: 8192 = 1/8, 1024 = 1/64; the finest
//                     channel step is 250 MHz / 2^16 = 3.8 kHz.
//   n, ratio        : 5 bits. The divider takes 8..31; N is 12..24 in use, so N + 1 <= 25.
//                     The sum saturates at 31 so that an out-of-range N never wraps to 0.
//   carry           : the accumulator's 17th bit, registered with the ratio it made.
//
// Reset (asynchronous, active low): acc, residue and carry go to 0, ratio to RST_RATIO,
// a legal mid-range ratio, so that the divider runs at a defined rate before the first
// clk_div edge.

module frac_acc #(
    parameter int          RES_LAG   = 0,      // residue delay in clk_div cycles (0..2 in use)
    parameter logic [4:0]  RST_RATIO = 5'd16   // ratio held during reset
) (
    input  logic        clk_div,   // phi0, rising edge active
    input  logic        rst_n,     // asynchronous, active low
    input  logic [4:0]  n,         // integer part N
    input  logic [15:0] f,         // fraction word F, F / 2^16 of a VCO period per cycle
    output logic [4:0]  ratio,     // division ratio of the next divider cycle, N + carry
    output logic        carry,     // carry of the last update
    output logic [15:0] residue    // accumulator content, delayed by RES_LAG updates
);

    // 17-bit sum: bit 16 is the carry, bits 15:0 the new accumulator content.
    logic [15:0] acc;
    logic [16:0] sum;
    logic [5:0]  ratio_sum;        // 6 bits: n + carry can reach 32 before saturation

    assign sum       = {1'b0, acc} + {1'b0, f};
    assign ratio_sum = {1'b0, n} + {5'd0, sum[16]};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 16'd0;
            carry <= 1'b0;
            ratio <= RST_RATIO;
        end else begin
            acc   <= sum[15:0];
            carry <= sum[16];
            ratio <= ratio_sum[5] ? 5'd31 : ratio_sum[4:0];
        end
    end

    // Residue pipeline: stage 0 is the accumulator itself; RES_LAG further registers.
    generate
        if (RES_LAG <= 0) begin : g_lag0
            assign residue = acc;
        end else begin : g_lag
            localparam int L = RES_LAG;
            logic [15:0] pipe [L];
            always_ff @(posedge clk_div or negedge rst_n) begin
                if (!rst_n) begin
                    for (int i = 0; i < L; i++) pipe[i] <= 16'd0;
                end else begin
                    pipe[0] <= acc;
                    for (int i = 1; i < L; i++) pipe[i] <= pipe[i-1];
                end
            end
            assign residue = pipe[L-1];
        end
    endgenerate

endmodule
