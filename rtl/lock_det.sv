`timescale 1ps/1ps
// lock_det: lock and loss-of-lock detection of deltatile.
//
// What it uses, and why. Two measures per window of LD_WIN reference cycles:
//   c   the divider edges in the window (div_count, to within one): LD_WIN in lock.
//   n1  the count of bb = 1 in the window.
// bb compares the reference edge with phi0 (early by the residue r) delayed by a replica of the
// up pulse, so bb_n = [r_n < theta] where theta = -(x + d) / Tv moves with the loop's phase
// error x (dac_trim describes it). Its decision point d is known only roughly (the pfd cell's
// charge bench puts it 50 ps early at ff, and mismatch moves it), so lock_det never reads the
// level of n1 as a phase error: it uses only the change of n1 from one window to the next, which
// is the movement of the phase in the residue's units and does not depend on d. A phase that
// stands still keeps n1; one that drifts (a frequency error) moves it. Where theta lies outside
// the residue's range (an integer channel, or d beyond the reach of the residue), n1 stays at 0
// or LD_WIN and says nothing: the cycle count then still sees any frequency error over a window
// and any slip.
//
// Under the DAC-gain trim's dither (rtl/dac_trim.sv: it runs while the trim tracks, in LOCKED,
// at N >= ORD2_N = 21) bb no longer reads the phase through n1: each comparison's timing moves by the
// dither's whole VCO periods, so n1 is binomial about its mean, and its change from one window to
// the next has a spread of about 10 counts (more than BB_TOL_IN, a third of BB_TOL_OUT: with two
// noisy windows in a row, a false loss of lock is possible; the logic bench's case trim_hi counts
// them). There lock_det reads the trim's tracker instead (tpos: T of dac_trim, the comparisons'
// timing at which bb changes, in 1/65536 of a VCO period): the tracker pairs each bb with the
// comparison's own timing, dither included, so it follows the loop's phase (theta) and not the
// dither. Its change over a window, |dT|, takes the place of |n1 - n1_prev|: 1/8 of a period
// (8192) for BB_TOL_OUT's 32 of 256 (1/8 of the residue's period), 1/32 (2048) for BB_TOL_IN's 8.
// A window counts in one mode only: plain (no dithered cycle in it; compared with the plain window
// before it) or tracked (dithered at every cycle; compared with the tracker at the window before,
// once DITH_SKIP dithered windows have passed, so that the tracker has reached the phase after
// the dither starts); a window that mixes the two, or the first ones of a run, gives no bb
// test: it is neither quiet nor noisy by bb, and the cycle count and the slip still apply.
//
// Decision, with hysteresis:
//   quiet window: |c - LD_WIN| <= 1 and the bb test's change within its IN tolerance
//   noisy window: |c - LD_WIN| >= 2 or  the bb test's change beyond its OUT tolerance
//                 (plain: |n1 - n1_prev| against BB_TOL_IN / BB_TOL_OUT; tracked: |dT| against
//                 T_TOL_IN / T_TOL_OUT)
//   locked rises after LOCK_WIN quiet windows in a row (noisy or in-between ones restart the run),
//   or LOCK_WIN_SAT when the last of them is saturated (plain, n1 = 0 or LD_WIN: bb was constant,
//   so the window saw no phase, only the count). A loop still pulling in after a hop across bands
//   holds its phase error beyond the residue's reach for some windows, bb constant: in the logic
//   bench (hop_across, 16+1/64 to 20+1/64 with the trim's word kept, no cold start) ten such
//   windows passed before bb toggled again, and four of them declared lock while the output's
//   frequency was still 91 ppm off over the next 8192 periods. An integer channel, or a decision
//   point that no comparison reaches, keeps bb constant for good: it locks after LOCK_WIN_SAT.
//   it falls (loss of lock) after UNLOCK_WIN noisy windows in a row, or at once on a slip: the
//   divider's edges against the reference cycles since lock moved by SLIP_MAX or more.
// Parameters (defaults): LD_WIN = 256 cycles (1.02 us), LOCK_WIN = 4 (4.1 us to lock),
// LOCK_WIN_SAT = 16 (16.4 us), UNLOCK_WIN = 2, BB_TOL_IN = 8 (1/32 of the window), BB_TOL_OUT = 32 (1/8), T_TOL_IN = 2048,
// T_TOL_OUT = 8192 (1/32 and 1/8 of a VCO period), DITH_SKIP = 2, SLIP_MAX = 2, CW = 10
// (div_count's width).
//
// cnt_only = 1 (the sequencer's TRIM, while the trim's cold start runs: its dither on, its
// tracker still seeking the decision point) rests the bb test: no window is quiet (no new lock),
// and only the cycle count (|c - LD_WIN| >= 2 in UNLOCK_WIN windows in a row) and the slip end
// a lock.
// en = 0 clears everything (locked = 0). Clock: the falling edge of clk_ref, which samples bb of
// the comparison made at the rising edge before it, and dith and tpos as dac_trim holds them.
// Reset (asynchronous, active low): unlocked.

module lock_det #(
    parameter int LD_WIN     = 256,
    parameter int LOCK_WIN   = 4,
    parameter int LOCK_WIN_SAT = 16,
    parameter int UNLOCK_WIN = 2,
    parameter int BB_TOL_IN  = 8,
    parameter int BB_TOL_OUT = 32,
    parameter int T_TOL_IN   = 2048,
    parameter int T_TOL_OUT  = 8192,
    parameter int DITH_SKIP  = 2,
    parameter int SLIP_MAX   = 2,
    parameter int CW         = 10
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          en,
    input  logic          bb,
    input  logic [CW-1:0] div_cnt,
    input  logic          dith,     // dac_trim's dither runs (its tracking, in LOCKED)
    input  logic signed [19:0] tpos, // dac_trim's tracker T
    input  logic          cnt_only, // the bb test rests: the cycle count and the slip alone
    output logic          locked,
    output logic          slip      // one-cycle pulse: lock lost on a slip
);

    logic [CW-1:0]      cyc;
    logic [CW-1:0]      c0;          // div_cnt at the window's start
    logic [CW:0]        n1, n1_prev;
    logic               have_prev;
    logic [4:0]         quiet_run;
    logic [3:0]         noisy_run;
    logic               sat_w;             // this window plain and saturated (bb constant)
    logic [CW-1:0]      ph0;         // div_cnt - reference cycles, at lock
    logic [CW-1:0]      ref_cnt;     // reference cycles since en

    logic [CW-1:0]      c;
    logic signed [CW:0] ce;          // c - LD_WIN
    logic [CW:0]        cmag;
    logic [CW:0]        n1_f;
    logic [CW:0]        dn;          // |n1 - n1_prev|
    logic [CW-1:0]      ph, dph;
    logic [CW-1:0]      dph_mag;
    logic               quiet, noisy, end_win;
    // the bb test's mode: a window with no dithered cycle (plain) or dithered at every cycle
    logic               w_any, w_all;      // the window so far: some, every cycle dithered
    logic               any_f, all_f;      // with the present cycle
    logic               prev_plain;        // the window before was plain (n1_prev is valid)
    logic [1:0]         d_run;             // dithered windows in a row (saturating at 3)
    logic signed [19:0] t_prev;            // the tracker at the end of the window before
    logic signed [19:0] dt;
    logic [19:0]        dt_mag;
    logic               use_plain, use_t, bb_in, bb_out;

    assign c       = div_cnt - c0;
    assign ce      = $signed({1'b0, c}) - $signed((CW+1)'(LD_WIN));
    assign cmag    = ce[CW] ? (CW+1)'(-ce) : (CW+1)'(ce);
    assign n1_f    = n1 + {{CW{1'b0}}, bb};
    assign dn      = (n1_f >= n1_prev) ? (n1_f - n1_prev) : (n1_prev - n1_f);
    assign end_win = (cyc == CW'(LD_WIN - 1));
    assign any_f     = w_any || dith;
    assign all_f     = w_all && dith;
    assign dt        = tpos - t_prev;
    assign dt_mag    = dt[19] ? 20'(-dt) : 20'(dt);
    // plain: no dithered cycle in this window or the one before; tracked: DITH_SKIP dithered
    // windows before this one, and this one dithered throughout
    assign use_plain = !any_f && have_prev && prev_plain;
    assign use_t     = all_f && (d_run >= 2'(DITH_SKIP));
    assign bb_in     = cnt_only ? 1'b0 : use_plain ? (dn <= (CW+1)'(BB_TOL_IN))  : use_t ? (dt_mag <= 20'(T_TOL_IN))  : 1'b0;
    assign bb_out    = cnt_only ? 1'b0 : use_plain ? (dn >  (CW+1)'(BB_TOL_OUT)) : use_t ? (dt_mag >  20'(T_TOL_OUT)) : 1'b0;
    assign quiet     = (cmag <= 1) && bb_in;
    assign sat_w     = use_plain && ((n1_f == '0) || (n1_f == (CW+1)'(LD_WIN)));
    assign noisy     = (cmag >= 2) || bb_out;
    assign ph      = div_cnt - ref_cnt;
    assign dph     = ph - ph0;
    assign dph_mag = dph[CW-1] ? -dph : dph;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            cyc       <= '0;
            c0        <= '0;
            n1        <= '0;
            n1_prev   <= '0;
            have_prev <= 1'b0;
            quiet_run <= '0;
            noisy_run <= '0;
            ph0       <= '0;
            ref_cnt   <= '0;
            locked    <= 1'b0;
            slip      <= 1'b0;
            w_any     <= 1'b0;
            w_all     <= 1'b1;
            prev_plain <= 1'b0;
            d_run     <= '0;
            t_prev    <= '0;
        end else if (!en) begin
            cyc       <= '0;
            c0        <= div_cnt;
            n1        <= '0;
            have_prev <= 1'b0;
            quiet_run <= '0;
            noisy_run <= '0;
            ref_cnt   <= '0;
            locked    <= 1'b0;
            slip      <= 1'b0;
            w_any     <= 1'b0;
            w_all     <= 1'b1;
            prev_plain <= 1'b0;
            d_run     <= '0;
        end else begin
            ref_cnt <= ref_cnt + 1'b1;
            slip    <= 1'b0;
            if (locked && dph_mag >= CW'(SLIP_MAX)) begin
                locked    <= 1'b0;
                slip      <= 1'b1;
                quiet_run <= '0;
            end
            if (end_win) begin
                cyc       <= '0;
                c0        <= div_cnt;
                n1        <= '0;
                n1_prev   <= n1_f;
                have_prev <= 1'b1;
                prev_plain <= !any_f;
                t_prev    <= tpos;
                w_any     <= 1'b0;
                w_all     <= 1'b1;
                if (!all_f)              d_run <= '0;
                else if (d_run != 2'd3)  d_run <= d_run + 1'b1;
                if (quiet) begin
                    noisy_run <= '0;
                    if (!locked) begin
                        if (quiet_run >= 5'((sat_w ? LOCK_WIN_SAT : LOCK_WIN) - 1)) begin
                            locked    <= 1'b1;
                            ph0       <= ph;
                            quiet_run <= '0;
                        end else if (quiet_run != 5'd31) quiet_run <= quiet_run + 1'b1;
                    end
                end else if (noisy) begin
                    quiet_run <= '0;
                    if (locked) begin
                        if (noisy_run == 4'(UNLOCK_WIN - 1)) begin
                            locked    <= 1'b0;
                            noisy_run <= '0;
                        end else noisy_run <= noisy_run + 1'b1;
                    end
                end else begin
                    quiet_run <= '0;          // in between: neither counts
                    noisy_run <= '0;
                end
            end else begin
                cyc   <= cyc + 1'b1;
                n1    <= n1_f;
                w_any <= any_f;
                w_all <= all_f;
            end
        end
    end

endmodule
