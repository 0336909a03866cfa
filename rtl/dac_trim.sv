`timescale 1ps/1ps
// dac_trim: the DAC-gain trim of deltatile, a calibration of the cancellation gain word from the
// bang-bang sample bb, run once by the sequencer after the loop has settled.
//
// What bb means. The pfd cell's bb is 1 when the reference edge came before phi0 delayed by a
// replica of the up pulse: t_ref - t_phi0 < Tdp, the decision point. The lock point is
// t_ref - t_phi0 = L0 + (k / 16) Tv, so the decision point sits at the lock point only for k = 0,
// and even there only nominally: the pfd cell's charge bench puts it 50 ps early at ff (460 to
// 480 ps against a lock point of 522 ps), and mismatch of the replica against the reset delay
// moves it further. With phi0 early by the residue r (0..1 of a VCO period, rtl/frac_acc.sv) and
// x the loop's slow phase error against the k = 0 lock point,
//
//     bb_n = 1  when  x + r_n Tv + d < 0,       d = L0 - Tdp  (the decision point's offset),
//
// so bb is a comparator of the residue against a threshold: bb_n = [r_n < theta], with
// theta = -(x + d) / Tv. It does not see the cancellation (the timing at the detector keeps the
// whole residue; the cancellation is in charge). What the cancellation moves is x: the loop
// settles where the mean charge is zero, and with a cancellation gain g (digital word times the
// DAC's own gain g_a, 1 = exact) that is x = -(1 - g) <r> Tv. Hence, over a block of cycles,
//
//     duty of bb  =  P(r < theta(g)),     theta(g) = theta0 - g <r>,   theta0 = <r> - d / Tv,
//
// and theta0, the threshold with the cancellation off, is the decision point expressed in the
// residue's own units: the calibration of the decision point. bb is used only through it.
//
// Algorithm (all counts over blocks of TRIM_BLOCK reference cycles, each after TRIM_SETTLE
// cycles for the loop to settle at the gain just applied; bb and r are paired per comparison):
//   1. Decision point. The gain word is held at 0 (every unit on phi0: k = 0, the lock point of
//      k = 0). One block counts n0 = sum of bb and S = sum of r (in cycles). The threshold of
//      the trim is then t(s) = n0 - S / 2^s: the count of bb that a cancellation of exactly
//      2^-s gives. s = 1 (half gain) when t(1) >= TRIM_MARGIN, else s = 2 (quarter gain) when
//      t(2) >= TRIM_MARGIN, else the decision point lies outside what bb can show (too early):
//      dp_fail. n0 > TRIM_BLOCK - TRIM_MARGIN (bb nearly always 1: too late) is dp_fail too.
//      S < TRIM_BLOCK / 16 (a mean residue under 1/16: an integer channel or one too close
//      to it) leaves nothing to trim: the trim ends at once, keeping gain_init, not a failure.
//   2. Search. A successive approximation, MSB first, on the applied word a of GAIN_W - s bits:
//      each bit is set tentatively, one block counts n = sum of bb at gain a, and the bit stays
//      when n >= t(s) (still under-cancelled or exact). The result is the largest a whose duty
//      stays at or above the target: a x g_a = 2^-s.
//   3. Result. gain = a << s, the word that cancels with g = 1. It saturates when a ends at 0 or
//      at all ones, or gain < TRIM_MIN: sat = 1 (the sequencer parks the loop and raises
//      cal_failed). done = 1 in every case; the gain stays until the next run.
// The count n - t(s) is the correlation of bb with the residue measured against the calibrated
// decision point: it vanishes at the gain that cancels.
//
// Range. Step 1 needs 0 < theta0 < 1 and the target theta0 - <r> / 2^s > 0: with <r> near 1/2,
// -Tv / 2 < d < 3 Tv / 8 (s = 2), i.e. -125 to +94 ps at 4 GHz, -83 to +62 ps at 6 GHz.
// Resolution. bb's duty moves in steps of the residue's grid (1/P of a period for a channel whose
// residue repeats every P cycles, 64 at 16+1/64): the gain lands within about 2^s / (P <r>) of
// exact, less where noise at the detector spreads the steps.
//
// Parameters (defaults):
//   GAIN_W = 10, GAIN_FRAC = 9   the gain word of residue_mod: 512 = 1.0
//   TRIM_SETTLE = 512            cycles after each gain change before a block counts (2 us)
//   TRIM_BLOCK  = 1024           cycles counted per block (a power of two, 4.1 us)
//   TRIM_MARGIN = 64             counts of bb a target must keep from 0 and from TRIM_BLOCK
//   TRIM_MIN    = 256            the smallest result that is not an end stop (0.5)
//   CNT_W       = 12             width of the block counters (holds TRIM_BLOCK)
// Run: run = 1 starts the trim (from step 1) and keeps it going; run = 0 holds the result and
// stops. Cost: (GAIN_W - s + 1) x (TRIM_SETTLE + TRIM_BLOCK) cycles, 61 us at s = 1.
//
// Clock: the falling edge of clk_ref, with residue_mod: bb of comparison n is stable from shortly
// after the rising edge n, and r_app holds the residue that residue_mod loaded for comparison n.
// Reset (asynchronous, active low): idle, gain = unity (2^GAIN_FRAC), flags 0.

module dac_trim #(
    parameter int GAIN_W      = 10,
    parameter int GAIN_FRAC   = 9,
    parameter int TRIM_SETTLE = 512,
    parameter int TRIM_BLOCK  = 1024,
    parameter int TRIM_MARGIN = 64,
    parameter int TRIM_MIN    = 256,
    parameter int CNT_W       = 12
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              run,        // 1: trim (from step 1); 0: hold
    input  logic              bb,         // bang-bang sample of the comparison just made
    input  logic [15:0]       residue,    // residue being loaded into residue_mod (next comparison)
    input  logic [GAIN_W-1:0] gain_init,  // gain kept when there is nothing to trim
    output logic [GAIN_W-1:0] gain,       // gain word to residue_mod while the trim owns it
    output logic              done,       // the trim has ended (result valid)
    output logic              sat,        // the result is at an end stop
    output logic              dp_fail,    // the decision point lies outside bb's reach
    output logic [1:0]        shift       // s of step 1 (0 when nothing was trimmed)
);

    localparam int AW_MAX = GAIN_W - 1;                   // a's width at s = 1
    localparam logic [CNT_W-1:0] BLOCK_M1 = CNT_W'(TRIM_BLOCK - 1);

    typedef enum logic [2:0] {IDLE, CAL_SETTLE, CAL_COUNT, S_SETTLE, S_COUNT, FIN} st_t;
    st_t st;

    logic [15:0]        r_app;         // residue applied at the comparison whose bb is sampled
    logic [CNT_W-1:0]   cyc;           // cycle counter within a settle or a block
    logic [CNT_W:0]     n_bb;          // bb count of the block
    logic [CNT_W+16:0]  s_res;         // residue sum of the block, 16 fraction bits
    logic [CNT_W:0]     n0;            // bb count with the cancellation off
    logic signed [CNT_W+2:0] target;   // t(s), in counts
    logic [GAIN_W-1:0]  a;             // applied word during the search
    logic [3:0]         bit_i;         // bit being decided
    logic               keep;          // the tentative bit stays
    logic [GAIN_W-1:0]  a_try;         // a after this block's decision

    // Sums after the block's last cycle (this cycle included).
    logic [CNT_W:0]     n_bb_f;
    logic [CNT_W+16:0]  s_res_f;
    logic [CNT_W:0]     s_cyc;         // the residue sum in whole cycles
    logic signed [CNT_W+2:0] t1, t2;
    assign n_bb_f  = n_bb + {{CNT_W{1'b0}}, bb};
    assign s_res_f = s_res + {{(CNT_W+1){1'b0}}, r_app};
    assign s_cyc   = s_res_f[CNT_W+16:16];
    assign t1 = $signed({2'b00, n_bb_f}) - $signed({3'b000, s_cyc[CNT_W:1]});
    assign t2 = $signed({2'b00, n_bb_f}) - $signed({4'b0000, s_cyc[CNT_W:2]});
    // keep the tentative bit while still under-cancelled (or exact)
    assign keep  = ($signed({2'b00, n_bb_f}) >= target);
    assign a_try = keep ? a : (a & ~(GAIN_W'(1) << bit_i));

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            st      <= IDLE;
            r_app   <= 16'd0;
            cyc     <= '0;
            n_bb    <= '0;
            s_res   <= '0;
            n0      <= '0;
            target  <= '0;
            a       <= '0;
            bit_i   <= '0;
            gain    <= GAIN_W'(1) << GAIN_FRAC;   // unity; gain_init is not a constant
            done    <= 1'b0;
            sat     <= 1'b0;
            dp_fail <= 1'b0;
            shift   <= 2'd0;
        end else begin
            r_app <= residue;
            if (!run) begin
                st <= IDLE;
            end else begin
                case (st)
                    IDLE: begin
                        gain    <= '0;          // cancellation off: the lock point of k = 0
                        done    <= 1'b0;
                        sat     <= 1'b0;
                        dp_fail <= 1'b0;
                        shift   <= 2'd0;
                        cyc     <= '0;
                        st      <= CAL_SETTLE;
                    end
                    CAL_SETTLE, S_SETTLE: begin
                        n_bb  <= '0;
                        s_res <= '0;
                        if (cyc == CNT_W'(TRIM_SETTLE - 1)) begin
                            cyc <= '0;
                            if (st == CAL_SETTLE) st <= CAL_COUNT;
                            else                  st <= S_COUNT;
                        end else cyc <= cyc + 1'b1;
                    end
                    CAL_COUNT: begin
                        n_bb  <= n_bb_f;
                        s_res <= s_res_f;
                        if (cyc == BLOCK_M1) begin
                            cyc <= '0;
                            n0  <= n_bb_f;
                            if (s_cyc < (CNT_W+1)'(TRIM_BLOCK / 16)) begin
                                gain <= gain_init;                  // nothing to trim
                                done <= 1'b1;
                                st   <= FIN;
                            end else if (n_bb_f > (CNT_W+1)'(TRIM_BLOCK - TRIM_MARGIN)) begin
                                dp_fail <= 1'b1;                    // decision point too late
                                gain    <= gain_init;
                                done    <= 1'b1;
                                st      <= FIN;
                            end else if (t1 >= $signed((CNT_W+3)'(TRIM_MARGIN))) begin
                                shift  <= 2'd1;
                                target <= t1;
                                a      <= GAIN_W'(1) << (AW_MAX - 1);
                                bit_i  <= 4'(AW_MAX - 1);
                                gain   <= (GAIN_W'(1) << (AW_MAX - 1));
                                st     <= S_SETTLE;
                            end else if (t2 >= $signed((CNT_W+3)'(TRIM_MARGIN))) begin
                                shift  <= 2'd2;
                                target <= t2;
                                a      <= GAIN_W'(1) << (AW_MAX - 2);
                                bit_i  <= 4'(AW_MAX - 2);
                                gain   <= (GAIN_W'(1) << (AW_MAX - 2));
                                st     <= S_SETTLE;
                            end else begin
                                dp_fail <= 1'b1;                    // decision point too early
                                gain    <= gain_init;
                                done    <= 1'b1;
                                st      <= FIN;
                            end
                        end else cyc <= cyc + 1'b1;
                    end
                    S_COUNT: begin
                        n_bb  <= n_bb_f;
                        s_res <= s_res_f;
                        if (cyc == BLOCK_M1) begin
                            cyc <= '0;
                            if (bit_i == 4'd0) begin
                                gain <= a_try << shift;
                                done <= 1'b1;
                                if (a_try == '0 ||
                                    a_try == ((GAIN_W'(1) << (GAIN_W - shift)) - 1'b1) ||
                                    (a_try << shift) < GAIN_W'(TRIM_MIN))
                                    sat <= 1'b1;
                                a  <= a_try;
                                st <= FIN;
                            end else begin
                                a     <= a_try | (GAIN_W'(1) << (bit_i - 1'b1));
                                gain  <= a_try | (GAIN_W'(1) << (bit_i - 1'b1));
                                bit_i <= bit_i - 1'b1;
                                st    <= S_SETTLE;
                            end
                        end else cyc <= cyc + 1'b1;
                    end
                    default: ;                                      // FIN: hold the result
                endcase
            end
        end
    end

endmodule
