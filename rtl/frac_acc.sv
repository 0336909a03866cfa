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
//   The DAC-gain trim's dither (rtl/dac_trim.sv) enters as dth, a signed word added to F once
//   per divider cycle: the first difference of a phase phi (in 1/2^16 of a VCO period) that
//   starts and ends at 0, so the mean ratio stays N + F / 2^16 (the dither's sum telescopes) and
//   the divider's edges move by whole VCO periods only (the carries: ratio = N + carry, carry from
//   -4 to 5 with the dither, 0 or 1 without). The accumulator keeps the phase that it has added,
//   phi (the running sum of dth), and hands it on beside the residue, so that the trim pairs
//   each residue with the dither inside it: residue - phi is the undithered residue less the
//   dither's carries, the comparison's own timing.
//
//   The residue leaves through a pipeline of RES_LAG clk_div stages (0, 1 or 2 in the loop). A divider
//   that takes its ratio one cycle after it is presented moves every error by one cycle; the
//   same delay on the residue keeps k aligned with the comparison that it cancels.
//
// Widths
//   f, acc, residue : 16 bits. F / 2^16 is the fraction: 8192 = 1/8, 1024 = 1/64; the finest
//                     channel step is 250 MHz / 2^16 = 3.8 kHz.
//   dth             : 19 bits signed, |dth| < 4 x 2^16 (the trim's second-order dither: its
//                     phase w_n - 2 w_n-1 + w_n-2 of three 16-bit words lies within +-2 periods).
//   phi             : 18 bits signed, the running sum of dth (within +-2^17).
//   n, ratio        : 5 bits. The divider takes 8..31; N is 12..24 in use, so N - 4 >= 8 and
//                     N + 5 <= 29. The sum saturates at 0 and 31 so that an out-of-range N never
//                     wraps.
//   carry           : 4 bits signed, the accumulator's carries of the last update (bits 20:16 of
//                     the signed sum), registered with the ratio it made.
//
// Reset (asynchronous, active low): phi and carry go to 0, ratio to RST_RATIO, a legal
// mid-range ratio, so that the divider runs at a defined rate before the first clk_div edge;
// acc and the residue's pipeline to the state that PRE updates of F_PRE with no carry leave
// (acc = PRE F_PRE, pipeline stage i = max(0, PRE - 1 - i) F_PRE): 0 with the defaults.
// deltatile_ctrl resets it through its clk_div reset synchroniser (rtl/rst_sync.sv), which holds
// it for two clk_div edges after rst_n rises, and sets PRE = 2, F_PRE = F_RST, so that from
// the third edge on the residue and the ratio are what two updates from the first edge would
// have made (rtl/deltatile_ctrl.sv, "Reset").

module frac_acc #(
    parameter int          RES_LAG   = 0,      // residue delay in clk_div cycles (0..2 in use)
    parameter logic [4:0]  RST_RATIO = 5'd16,  // ratio held during reset
    parameter int          PRE       = 0,      // the reset state: PRE updates of F_PRE made
    parameter logic [15:0] F_PRE     = 16'd0
) (
    input  logic               clk_div,   // phi0, rising edge active
    input  logic               rst_n,     // asynchronous, active low
    input  logic [4:0]         n,         // integer part N
    input  logic [15:0]        f,         // fraction word F, F / 2^16 of a VCO period per cycle
    input  logic signed [18:0] dth,       // the trim's dither, added to F (0: none)
    output logic [4:0]         ratio,     // division ratio of the next divider cycle, N + carry
    output logic signed [3:0]  carry,     // carries of the last update
    output logic [15:0]        residue,   // accumulator content, delayed by RES_LAG updates
    output logic signed [17:0] phi        // the dither's phase inside that residue
);

    // 21-bit signed sum: bits 20:16 the carries, bits 15:0 the new accumulator content.
    logic [15:0]         acc;
    logic signed [17:0]  ph;
    logic signed [20:0]  sum;
    logic signed [6:0]   ratio_sum;        // n + carry, before saturation

    assign sum       = $signed({5'd0, acc}) + $signed({5'd0, f}) + $signed({{2{dth[18]}}, dth});
    assign ratio_sum = $signed({2'b00, n}) + $signed({{2{sum[20]}}, sum[20:16]});

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 16'(PRE * F_PRE);
            ph    <= '0;
            carry <= '0;
            ratio <= RST_RATIO;
        end else begin
            acc   <= sum[15:0];
            ph    <= ph + dth[17:0];
            carry <= sum[19:16];
            ratio <= (ratio_sum < 0) ? 5'd0 : (ratio_sum > 31) ? 5'd31 : ratio_sum[4:0];
        end
    end

    // Residue pipeline: stage 0 is the accumulator itself; RES_LAG further registers, the
    // dither's phase beside it.
    generate
        if (RES_LAG <= 0) begin : g_lag0
            assign residue = acc;
            assign phi     = ph;
        end else begin : g_lag
            localparam int L = RES_LAG;
            logic [15:0]        pipe [L];
            logic signed [17:0] ppipe [L];
            always_ff @(posedge clk_div or negedge rst_n) begin
                if (!rst_n) begin
                    for (int i = 0; i < L; i++) begin
                        pipe[i]  <= (PRE - 1 - i > 0) ? 16'((PRE - 1 - i) * F_PRE) : 16'd0;
                        ppipe[i] <= '0;
                    end
                end else begin
                    pipe[0]  <= acc;
                    ppipe[0] <= ph;
                    for (int i = 1; i < L; i++) begin pipe[i] <= pipe[i-1]; ppipe[i] <= ppipe[i-1]; end
                end
            end
            assign residue = pipe[L-1];
            assign phi     = ppipe[L-1];
        end
    endgenerate

endmodule
