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
//   The DAC-gain trim's dither (rtl/dac_trim.sv) enters as its phase, the signed word phase (in
//   1/2^16 of a VCO period, within +-2 periods for the second order, +-1 for the first), taken
//   from clk_ref's domain through two registers at phi0's rising edge (deltatile_ctrl's phase_d,
//   the capture, and phase_q, the second stage that feeds this module).
//   At each update the accumulator adds to F the difference between the phase it takes now and
//   the one it took at the update before (pl), and keeps the one it took: the sum of what it has
//   added is the last phase it took, so the mean ratio stays N + F / 2^16 (the differences
//   telescope) and the divider's edges move by whole VCO periods only (the carries: ratio = N +
//   carry, carry from -4 to 5 with the second order's dither, -2 to 3 with the first's, 0 or 1
//   without). It hands on the phase it took, phi, beside the residue, so that the trim pairs each
//   residue with the dither inside it: residue - phi is the undithered residue less the dither's
//   carries, the comparison's own timing.
//   A phi0 edge that is missed (a reference period with none, while the loop slips), doubled (two
//   in one period) or that takes the word while it changes (a torn word, any 18-bit value) leaves
//   no lasting offset: the phase paired with each residue is the one added with it, a missed
//   word's step is added at the next edge with the next one, a doubled edge adds 0, and a torn
//   word's difference is taken back at the next edge, where the phase is the trim's again. The
//   adder and the kept phase pl read one register (phase, deltatile_ctrl's second stage), which
//   takes nothing but the capture register's output: a capture still settling at the next edge
//   resolves before the second stage passes it on, and both then see the same word. (With
//   the increments crossing and a running sum here, each such edge left the sum off the trim's
//   phase until reset, and the sum's 18 bits then wrapped by 4 periods: the failure note "The
//   LMS trim in the logic bench", its section "The cold start C3 built in the logic and its
//   twin".)

//   The residue leaves through a pipeline of RES_LAG clk_div stages (0, 1 or 2 in the loop). A divider
//   that takes its ratio one cycle after it is presented moves every error by one cycle; the
//   same delay on the residue keeps k aligned with the comparison that it cancels.
//
//   Timing. The update is one clk_div cycle at the fastest rate that any state makes
//   (flow/deltatile_ctrl.sdc, clk_div_bs: band search at band 7 on the fastest ring, 1181 ps),
//   and its sequence may not change (the loop deck's start, "Reset" below), so nothing of it is
//   moved to another cycle: every operand (acc, f, phase, pl, n) is a register of this domain
//   that stands from the edge before, and the sum is built for depth rather than left to the
//   flow's adder mapping (which made its four operands a chain of full adders, some 1.6 ns at the
//   slow Liberty corner routed):
//     - the four operands acc + f + phase - pl (- pl as ~pl + 1) reduce to two rows in two
//       carry-save levels (3:2, each one full adder deep), the + 1 in the free lowest bit of the
//       second carry row;
//     - the two rows add in a 21-bit parallel-prefix adder (Kogge-Stone: five levels of
//       generate/transmit, the carry into every bit at the same depth);
//     - the ratio is taken from 32 candidates sat(N + c), c every value of the 5-bit carry
//       field, made from n alone (a register, so they stand long before the sum's carries
//       arrive) and selected by the carries: the saturated sum N + carry of before, with no adder
//       or comparison after the carries.
//   Each is the same integer function of the same registers as the plain sum acc + f + (phase -
//   pl) and sat(N + carries) (two's complement modulo 2^21 all through), so the residue, the
//   carries and the ratio are those of before at every edge, a torn word's included
//   (tests/rtl/tb_frac_plain.sv checks it edge by edge against the plain form). The rows and the prefix are kept wires ((* keep *)): without them the flow's
//   synthesis folds the prefix back into a chain of full adders. Routed, at the slow Liberty
//   corner against 1181 ps, the worst of these paths (phase to the ratio's register) met with
//   +123.49 ps, f to the ratio +127.57 ps (`SIGNOFF_DIR=build/fl-sdc tclsh flow/run.tcl`,
//   2026-12-22 19:51 to 20:12 UTC, commit 4a5359c, the routed design timed again for these paths).
//
// Widths
//   f, acc, residue : 16 bits. F / 2^16 is the fraction: 8192 = 1/8, 1024 = 1/64; the finest
//                     channel step is 250 MHz / 2^16 = 3.8 kHz.
//   phase, pl, phi  : 18 bits signed, the trim's phase as taken (the second order's w_n - 2 w_n-1
//                     + w_n-2 of three 16-bit words lies within +-2 x 65535, the first order's
//                     w_n - w_n-1 within +-65535; a torn word is any 18-bit value).
//   dph             : phase - pl, what an update adds for the dither, |dph| < 2^18 (+-4 periods
//                     at most, whatever was taken); inside the carry-save rows (phase + ~pl + 1).
//   n, ratio        : 5 bits. The divider takes 8..31; N is 12..24 in use, so N - 4 >= 8 and
//                     N + 5 <= 29. The sum saturates at 0 and 31 so that an out-of-range N never
//                     wraps.
//   sum             : 21 bits signed: acc + f + dph lies within -2^18 .. 2^17 + 2^18, so its
//                     carries, bits 20:16, run from -4 to 5 (a torn word included); made as
//                     rows sa + sb (carry-save), then the prefix adder.
//   carry           : 4 bits signed, the accumulator's carries of the last update (bits 19:16 of
//                     the signed sum), registered with the ratio it made.
//
// Reset (asynchronous, active low): pl, phi and carry go to 0, ratio to RST_RATIO, a legal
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
    input  logic signed [17:0] phase,     // the trim's dither phase, taken at this edge (0: none)
    output logic [4:0]         ratio,     // division ratio of the next divider cycle, N + carry
    output logic signed [3:0]  carry,     // carries of the last update
    output logic [15:0]        residue,   // accumulator content, delayed by RES_LAG updates
    output logic signed [17:0] phi        // the dither's phase inside that residue (as taken)
);

    // 21-bit signed sum: bits 20:16 the carries, bits 15:0 the new accumulator content.
    logic [15:0]         acc;
    logic signed [17:0]  pl;               // the phase taken at the last update
    logic signed [20:0]  sum;

    // the four operands at 21 bits (two's complement): acc + f + phase + ~pl, and the + 1
    logic [20:0] op_a, op_b, op_c, op_d;
    assign op_a = {5'd0, acc};
    assign op_b = {5'd0, f};
    assign op_c = {{3{phase[17]}}, phase};
    assign op_d = ~{{3{pl[17]}}, pl};

    // carry-save: (a, b, c) -> (s1, k1), then (s1, k1 << 1, d) -> (sa, k2); sb = k2 << 1 with the
    // + 1 of -pl in its lowest bit (free after the shift)
    logic [20:0] s1, k1, k1s, k2;
    (* keep *) logic [20:0] sa, sb;
    assign s1  = op_a ^ op_b ^ op_c;
    assign k1  = (op_a & op_b) | (op_a & op_c) | (op_b & op_c);
    assign k1s = {k1[19:0], 1'b0};
    assign sa  = s1 ^ k1s ^ op_d;
    assign k2  = (s1 & k1s) | (s1 & op_d) | (k1s & op_d);
    assign sb  = {k2[19:0], 1'b1};

    // sa + sb, Kogge-Stone: level l joins each bit's group with the one 2^l below it. The groups
    // carry a generate and a transmit (a | b: a carry that enters leaves; exact for the carries,
    // and no xor in the prefix), the sum bits are sa ^ sb ^ carry.
    localparam int W = 21;
    localparam int LV = 5;                 // 2^5 >= 21
    (* keep *) logic [W-1:0] gp [LV+1];    // group generate after each level
    (* keep *) logic [W-1:0] tp [LV+1];    // group transmit
    assign gp[0] = sa & sb;
    assign tp[0] = sa | sb;
    for (genvar l = 0; l < LV; l++) begin : g_ks
        for (genvar i = 0; i < W; i++) begin : g_bit
            if (i >= (1 << l)) begin : g_join
                assign gp[l+1][i] = gp[l][i] | (tp[l][i] & gp[l][i - (1 << l)]);
                assign tp[l+1][i] = tp[l][i] & tp[l][i - (1 << l)];
            end else begin : g_pass
                assign gp[l+1][i] = gp[l][i];
                assign tp[l+1][i] = tp[l][i];
            end
        end
    end
    // the carry into bit i is the group generate of bits i-1..0 (no carry into bit 0)
    (* keep *) logic [W-1:0] cin;
    assign cin = {gp[LV][W-2:0], 1'b0};
    assign sum = $signed(sa ^ sb ^ cin);

    // the ratio's candidates: sat(n + c) for c every value of the signed 5-bit carry field, so
    // that the selection by sum[20:16] is the saturated n + carries of any sum
    (* keep *) logic [4:0] cand [32];
    for (genvar c = 0; c < 32; c++) begin : g_cand
        localparam int CS = (c >= 16) ? c - 32 : c;
        logic signed [6:0] rs;
        assign rs = $signed({2'b00, n}) + $signed(7'(CS));
        assign cand[c] = (rs < 0) ? 5'd0 : (rs > 31) ? 5'd31 : rs[4:0];
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 16'(PRE * F_PRE);
            pl    <= '0;
            carry <= '0;
            ratio <= RST_RATIO;
        end else begin
            acc   <= sum[15:0];
            pl    <= phase;
            carry <= sum[19:16];
            ratio <= cand[sum[20:16]];
        end
    end

    // Residue pipeline: stage 0 is the accumulator itself; RES_LAG further registers, the
    // dither's phase beside it.
    generate
        if (RES_LAG <= 0) begin : g_lag0
            assign residue = acc;
            assign phi     = pl;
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
                    ppipe[0] <= pl;
                    for (int i = 1; i < L; i++) begin pipe[i] <= pipe[i-1]; ppipe[i] <= ppipe[i-1]; end
                end
            end
            assign residue = pipe[L-1];
            assign phi     = ppipe[L-1];
        end
    endgenerate

endmodule
