`timescale 1ps/1ps
// dac_trim: the DAC-gain trim of deltatile, a calibration of the cancellation gain word from the
// bang-bang sample bb, run by the sequencer after the loop has settled.
//
// What bb means. The pfd cell's bb is 1 when the reference edge came before phi0 delayed by a
// replica of the up pulse: t_ref - t_phi0 < Tdp, the decision point. With phi0 early by the
// residue r (0..1 of a VCO period Tv, rtl/frac_acc.sv) and x the loop's phase error against the
// lock point of k = 0 (L0),
//
//     bb_n = 1  when  L0 + x_n + r_n Tv < Tdp.
//
// bb does not see the cancellation: the timing at the detector keeps the whole residue, the
// cancellation is in charge. What the cancellation moves is x: the loop settles where the mean
// charge is zero, at x = -(1 - g) <r> Tv for a cancellation gain g (the word times the DAC's own
// gain g_a; 1 = exact) when the residue's pattern lies above the loop's bandwidth. bb is then a
// comparator of the residue against a threshold, and its duty over a block of dense residues is
//
//     D(g) = theta(g) = (1 - g) <r> + (Tdp - L0) / Tv,      for 0 < theta < 1.
//
// The decision point's place (Tdp - L0) is not known well: with bb's replica as the pfd cell now
// draws it, the model bench's charge deck puts it 41 ps after the lock point of k = 0 at tt, 23 ps
// at ss and 55 ps at ff (the earlier replica: 3 ps after it at tt, 50 ps before it at ff), and
// mismatch moves it further. The trim
// never uses it: it uses only the slope of D against the gain word, which is the same wherever
// the decision point is, as long as theta stays inside (0, 1) at the gains it tries, i.e. the
// decision point lies inside the range of t_ref - t_phi0 in lock, L0 .. L0 + Tv. A decision point
// at or before L0 (the earlier replica's) is outside it: bb never toggles in lock at g near 1, and
// the trim says so (dp_fail) and keeps gain_init. Near g = 1 the loop's ripple is small (it is
// driven by the uncancelled charge, 1 - g), which keeps D straight in g there.
//
// The calibration fraction. A channel's own residue does not serve when its pattern moves inside
// the loop's bandwidth (16+1/64: 3.9 MHz): the loop follows it and D is no longer theta; nor does
// one near a simple fraction (1/2, 1/3: few distinct residues). While cal_f = 1 the accumulator
// takes f_cal = F_CAL = 0x9E37 (0.618 of a period, the golden section: the residue's pattern and
// its low multiples stay far from 0 modulo 1, i.e. above the bandwidth, and its residues are
// dense), with the channel's N (deltatile_ctrl): the output runs at (N + 0.618) fref during the
// trim, at most 0.62 fref (155 MHz) from its channel, inside the band's reach. Of the golden
// section's two words, 0.618 and 0.382 (the same residues, visited in the opposite order), the
// logic bench's model reads the gain 3 % high with 0.382 in its case trim_hi (DAC gain 1.25,
// pump current icode 6) and within 1 % with 0.618: the ripple that the comparisons before leave
// at the threshold depends on that order, and with 0.618 it bends the slope less there.
//
// Algorithm (counts over blocks of TRIM_BLOCK comparisons, each after TRIM_SETTLE cycles for the
// loop to settle at the gain just applied, four times that for the first, where the loop moves
// to F_CAL; bb and r paired per comparison; all at F_CAL):
//   0. Reach. One block at gain_init counts n = sum of bb. n < TRIM_MARGIN (decision point before
//      the lock range) or n > TRIM_BLOCK - TRIM_MARGIN (after it): dp_fail, gain = gain_init,
//      done. (dp_fail is not a failure of the loop: the gain stays at its register value.)
//   1. Search. Newton's iteration for the word that cancels, a = gain_init at first. Each
//      iteration: one block at a counts n_hi (the first is step 0's block), one block at
//      a_lo = a - a / 2^TRIM_DSH counts n_lo and S = sum of r (in cycles). Straight D means
//          drop = n_lo - n_hi = g 2^-TRIM_DSH S,   so  s_t = S / 2^TRIM_DSH  is the drop at g = 1,
//      and a (2 - g) is Newton's step towards 1 / g_a:
//          a <- a + a (s_t - drop) / s_t    when under-cancelled (drop < s_t),
//          a <- a + a (s_t - drop) / 2 s_t  when over-cancelled: half a step, because there the
//                                           loop's ripple flattens D (the slope reads low),
//      the move limited to a / 4 either way, with s_t taken as TRIM_BLOCK / 2^(TRIM_DSH+1) in the
//      division (a shift: the calibration fraction's residues are dense, <r> = 1/2; the
//      difference is of second order near g = 1). n_hi < TRIM_MARGIN (the threshold has left the
//      range below: g well above 1) moves a down by a / 4. TRIM_ITERS iterations; from iteration
//      TRIM_FINE on (counted from 0) each step is half of the above (fine steps). Why: within a
//      few % of g = 1 the loop's ripple bends D, and the drop moves 2.5 to 3 times as fast with
//      the gain as the straight line says, so a full step from below overshoots about twice over
//      and the search rings (in the logic bench: 512, 483, 510, 484 ... from 4 % over, and the
//      result is wherever the last step falls, up to 3.7 % from exact); the half steps
//      (a quarter from above) converge there, and average the counts' scatter of the last blocks
//      (one block reads the gain 1 to 3 % off).
//   2. Result. gain = a, clamped to 0 .. 2^GAIN_W - 1. It saturates when an iteration clamps, or
//      the result is below TRIM_MIN, above TRIM_MAX or at all ones: sat = 1 (the sequencer parks
//      the loop and raises cal_failed). done = 1 in every case; the gain stays until the next run;
//      cal_f falls and the accumulator takes F again.
// s_t - drop is the correlation of bb with the residue, taken between two gains: it vanishes at
// the gain that cancels.
//
// Range: the decision point between L0 + TRIM_MARGIN / TRIM_BLOCK x Tv and about L0 + Tv / 2 (the
// logic bench's cases: 40 to 100 ps after L0 at 4 GHz; at 150 ps the slope reads low and the
// search runs off). The DAC's own gain at least 1: sixteen units cover g_a of a VCO period, so
// below 1 no word cancels the residues above g_a, the slope reads low, and the search runs to its
// end stop (sat; the bench's case at g_a = 0.83). Resolution: one step of the word (0.2 %), plus
// what the loop's ripple and the counts' scatter still leave in the slope near g = 1 (they grow
// with the pump current); the logic bench prints each case's result, and the failure note "The
// DAC-gain trim could not read bb as first written" has the figures of its last run.
//
// Parameters (defaults):
//   GAIN_W = 10, GAIN_FRAC = 9   the gain word of residue_mod: 512 = 1.0
//   TRIM_SETTLE = 512            cycles after each gain change before a block counts (2 us)
//   TRIM_BLOCK  = 8192           comparisons a block (a power of two, 32.8 us)
//   TRIM_MARGIN = 64             counts of bb that a duty must keep from 0 and from TRIM_BLOCK
//   TRIM_DSH    = 3              a_lo = a (1 - 2^-TRIM_DSH): the second gain, 7/8 of the first
//   TRIM_ITERS  = 6              Newton iterations (the sixth fits the trim in the logic bench's
//                                lock wait with the band search: 106 000 of its 120 000 cycles)
//   TRIM_FINE   = 3              the first iteration of half steps: three full ones reach a few %
//                                from 17 % under or 25 % over, three fine ones settle there
//   TRIM_MIN    = 256            the smallest result that is not an end stop (0.5)
//   TRIM_MAX    = 576            the largest (1.125): a word above unity says the DAC's own gain
//                                is below 1, where no word cancels (above); at g_a = 0.83 the
//                                search climbs slowly on the low slope and ends near 772, not at
//                                all ones, so that is an end stop too
//   F_CAL       = 40503          the calibration fraction, 0x9E37 (0.61803)
//   CNT_W       = 14             block counter width (holds TRIM_BLOCK)
// Run: run = 1 starts the trim (from step 0) and keeps it going; run = 0 holds the result and
// stops. Cost: 4 TRIM_SETTLE + TRIM_BLOCK + (2 TRIM_ITERS - 1) (TRIM_SETTLE + TRIM_BLOCK) cycles,
// 106 000 (0.42 ms).
//
// Clock: the falling edge of clk_ref, with residue_mod: bb of comparison n is stable from shortly
// after the rising edge n, and r_app holds the residue that residue_mod loaded for comparison n.
// Reset (asynchronous, active low): idle, gain = unity (2^GAIN_FRAC), flags 0.

module dac_trim #(
    parameter int          GAIN_W      = 10,
    parameter int          GAIN_FRAC   = 9,
    parameter int          TRIM_SETTLE = 512,
    parameter int          TRIM_BLOCK  = 8192,
    parameter int          TRIM_MARGIN = 64,
    parameter int          TRIM_DSH    = 3,
    parameter int          TRIM_ITERS  = 6,
    parameter int          TRIM_FINE   = 3,
    parameter int          TRIM_MIN    = 256,
    parameter int          TRIM_MAX    = 576,
    parameter int          F_CAL       = 40503,   // 16'h9E37
    parameter int          CNT_W       = 14
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              run,        // 1: trim (from step 0); 0: hold
    input  logic              bb,         // bang-bang sample of the comparison just made
    input  logic [15:0]       residue,    // residue being loaded into residue_mod (next comparison)
    input  logic [GAIN_W-1:0] gain_init,  // the register's gain: step 0's, and kept on dp_fail
    output logic [GAIN_W-1:0] gain,       // gain word to residue_mod while the trim owns it
    output logic              cal_f,      // 1: the accumulator takes the calibration fraction
    output logic [15:0]       f_cal,      // the calibration fraction, F_CAL
    output logic              done,       // the trim has ended (result valid)
    output logic              sat,        // the result is at an end stop
    output logic              dp_fail     // the decision point lies outside the lock range
);

    assign f_cal = 16'(F_CAL);

    typedef enum logic [2:0] {IDLE, P_SETTLE, P_COUNT, H_SETTLE, H_COUNT, L_SETTLE, L_COUNT,
                              FIN} st_t;
    st_t st;

    logic [15:0]        r_app;         // residue applied at the comparison whose bb is sampled
    logic [CNT_W:0]     cyc;           // cycle counter within a settle or a block
    logic [CNT_W:0]     n_bb;          // bb count of the block
    logic [CNT_W+16:0]  s_res;         // residue sum of the block, 16 fraction bits
    logic [CNT_W:0]     n_hi;          // the block at a_try
    localparam int LB = $clog2(TRIM_BLOCK);
    logic [GAIN_W-1:0]  a, a_lo;
    logic [3:0]         iters;
    logic signed [CNT_W+2:0]        corr;       // s_t - drop
    logic signed [GAIN_W+CNT_W+4:0] prod;       // a (s_t - drop)
    logic signed [GAIN_W+CNT_W+4:0] a_new;      // before the clamp
    logic                           clamp;
    logic [GAIN_W-1:0]              a_next;

    // bb and its residue pass one more register (bb_s, r_s) before the counts: the update below
    // (drop, corr, the product, the step and the clamp) then runs from registers in one whole
    // reference period. Taken straight from the pin, bb gave it half a period, less than the
    // chain takes at the slow Liberty corner (the flow's timing, flow/run.tcl). The pairing is
    // the same (bb_s is the bb of the comparison whose residue is r_s); each block starts and
    // ends one comparison later.
    logic               bb_s;
    logic [15:0]        r_s;
    logic [CNT_W:0]     n_bb_f;
    logic [CNT_W+16:0]  s_res_f;
    logic [CNT_W:0]     s_cyc;
    logic signed [CNT_W+2:0] drop;     // n_lo - n_hi
    assign n_bb_f  = n_bb + {{CNT_W{1'b0}}, bb_s};
    assign s_res_f = s_res + {{(CNT_W+1){1'b0}}, r_s};
    assign s_cyc   = s_res_f[CNT_W+16:16];
    assign drop    = $signed({2'b00, n_bb_f}) - $signed({2'b00, n_hi});
    assign a_lo    = a - (a >> TRIM_DSH);
    assign corr    = $signed({2'b00, s_cyc >> TRIM_DSH}) - drop;
    assign prod    = $signed({{(CNT_W+5){1'b0}}, a}) * corr;
    // Newton's step, the division by s_t as a shift (one more from iteration TRIM_FINE on: the
    // fine steps); or a quarter down when the threshold is lost
    logic                           fine;
    logic signed [GAIN_W+CNT_W+4:0] step;
    assign fine    = (iters >= 4'(TRIM_FINE));
    assign step    = (corr >= 0) ? (fine ? (prod >>> (LB - TRIM_DSH)) : (prod >>> (LB - TRIM_DSH - 1)))
                                 : (fine ? (prod >>> (LB - TRIM_DSH + 1)) : (prod >>> (LB - TRIM_DSH)));
    assign a_new   = (n_hi < (CNT_W+1)'(TRIM_MARGIN))
                   ? $signed({{(CNT_W+5){1'b0}}, a}) - $signed({{(CNT_W+5){1'b0}}, a >> 2})
                   : $signed({{(CNT_W+5){1'b0}}, a}) + step;
    // a move of at most a quarter of a (a count spoilt by a loop still settling cannot throw the
    // search out), then the word's range
    logic signed [GAIN_W+CNT_W+4:0] a_s, a_q, a_mv;
    assign a_s     = $signed({{(CNT_W+5){1'b0}}, a});
    assign a_q     = $signed({{(CNT_W+5){1'b0}}, a >> 2});
    assign a_mv    = (a_new > a_s + a_q) ? a_s + a_q :
                     (a_new < a_s - a_q) ? a_s - a_q : a_new;
    assign clamp   = (a_mv < 0) || (a_mv > $signed((GAIN_W+CNT_W+5)'((1 << GAIN_W) - 1)));
    assign a_next  = (a_mv < 0) ? '0 : clamp ? '1 : a_mv[GAIN_W-1:0];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            st      <= IDLE;
            r_app   <= 16'd0;
            bb_s    <= 1'b0;
            r_s     <= 16'd0;
            cyc     <= '0;
            n_bb    <= '0;
            s_res   <= '0;
            n_hi    <= '0;
            a       <= '0;
            iters   <= '0;
            gain    <= GAIN_W'(1) << GAIN_FRAC;   // unity; gain_init is not a constant
            cal_f   <= 1'b0;
            done    <= 1'b0;
            sat     <= 1'b0;
            dp_fail <= 1'b0;
        end else begin
            r_app <= residue;
            bb_s  <= bb;
            r_s   <= r_app;
            if (!run) begin
                st    <= IDLE;
                cal_f <= 1'b0;
            end else begin
                case (st)
                    IDLE: begin
                        gain    <= gain_init;
                        cal_f   <= 1'b1;
                        done    <= 1'b0;
                        sat     <= 1'b0;
                        dp_fail <= 1'b0;
                        a       <= gain_init;
                        iters   <= '0;
                        cyc     <= '0;
                        st      <= P_SETTLE;
                    end
                    P_SETTLE, H_SETTLE, L_SETTLE: begin
                        n_bb  <= '0;
                        s_res <= '0;
                        if ((st == P_SETTLE && cyc == (CNT_W+1)'(4 * TRIM_SETTLE - 1)) ||
                            (st != P_SETTLE && cyc == (CNT_W+1)'(TRIM_SETTLE - 1))) begin
                            cyc <= '0;
                            case (st)
                                P_SETTLE: st <= P_COUNT;
                                H_SETTLE: st <= H_COUNT;
                                default:  st <= L_COUNT;
                            endcase
                        end else cyc <= cyc + 1'b1;
                    end
                    P_COUNT, H_COUNT, L_COUNT: begin
                        n_bb  <= n_bb_f;
                        s_res <= s_res_f;
                        if (cyc == (CNT_W+1)'(TRIM_BLOCK - 1)) begin
                            cyc <= '0;
                            if (st == P_COUNT) begin
                                if (n_bb_f < (CNT_W+1)'(TRIM_MARGIN) ||
                                    n_bb_f > (CNT_W+1)'(TRIM_BLOCK - TRIM_MARGIN)) begin
                                    dp_fail <= 1'b1;        // the decision point is out of reach
                                    gain    <= gain_init;
                                    done    <= 1'b1;
                                    cal_f   <= 1'b0;
                                    st      <= FIN;
                                end else begin
                                    n_hi <= n_bb_f;         // step 0's block is the first n_hi
                                    gain <= a_lo;
                                    st   <= L_SETTLE;
                                end
                            end else if (st == H_COUNT) begin
                                n_hi <= n_bb_f;
                                gain <= a_lo;
                                st   <= L_SETTLE;
                            end else begin
                                a     <= a_next;
                                gain  <= a_next;
                                iters <= iters + 1'b1;
                                if (clamp) sat <= 1'b1;
                                if (iters == 4'(TRIM_ITERS - 1) || clamp) begin
                                    done  <= 1'b1;
                                    cal_f <= 1'b0;
                                    if (a_next == '1 || a_next < GAIN_W'(TRIM_MIN) || a_next > GAIN_W'(TRIM_MAX))
                                        sat <= 1'b1;
                                    st <= FIN;
                                end else st <= H_SETTLE;
                            end
                        end else cyc <= cyc + 1'b1;
                    end
                    default: ;                                      // FIN: hold the result
                endcase
            end
        end
    end

endmodule
