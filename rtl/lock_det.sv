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
// Decision, with hysteresis:
//   quiet window: |c - LD_WIN| <= 1 and |n1 - n1_prev| <= BB_TOL_IN
//   noisy window: |c - LD_WIN| >= 2 or  |n1 - n1_prev| >  BB_TOL_OUT   (BB_TOL_OUT > BB_TOL_IN)
//   locked rises after LOCK_WIN quiet windows in a row (noisy or in-between ones restart the run);
//   it falls (loss of lock) after UNLOCK_WIN noisy windows in a row, or at once on a slip: the
//   divider's edges against the reference cycles since lock moved by SLIP_MAX or more.
// Parameters (defaults): LD_WIN = 256 cycles (1.02 us), LOCK_WIN = 4 (4.1 us to lock),
// UNLOCK_WIN = 2, BB_TOL_IN = 8 (1/32 of the window), BB_TOL_OUT = 32 (1/8), SLIP_MAX = 2,
// CW = 10 (div_count's width).
//
// en = 0 clears everything (locked = 0). Clock: the falling edge of clk_ref, which samples bb of
// the comparison made at the rising edge before it. Reset (asynchronous, active low): unlocked.

module lock_det #(
    parameter int LD_WIN     = 256,
    parameter int LOCK_WIN   = 4,
    parameter int UNLOCK_WIN = 2,
    parameter int BB_TOL_IN  = 8,
    parameter int BB_TOL_OUT = 32,
    parameter int SLIP_MAX   = 2,
    parameter int CW         = 10
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          en,
    input  logic          bb,
    input  logic [CW-1:0] div_cnt,
    output logic          locked,
    output logic          slip      // one-cycle pulse: lock lost on a slip
);

    logic [CW-1:0]      cyc;
    logic [CW-1:0]      c0;          // div_cnt at the window's start
    logic [CW:0]        n1, n1_prev;
    logic               have_prev;
    logic [3:0]         quiet_run, noisy_run;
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

    assign c       = div_cnt - c0;
    assign ce      = $signed({1'b0, c}) - $signed((CW+1)'(LD_WIN));
    assign cmag    = ce[CW] ? (CW+1)'(-ce) : (CW+1)'(ce);
    assign n1_f    = n1 + {{CW{1'b0}}, bb};
    assign dn      = (n1_f >= n1_prev) ? (n1_f - n1_prev) : (n1_prev - n1_f);
    assign end_win = (cyc == CW'(LD_WIN - 1));
    assign quiet   = have_prev && (cmag <= 1) && (dn <= (CW+1)'(BB_TOL_IN));
    assign noisy   = (cmag >= 2) || (have_prev && dn > (CW+1)'(BB_TOL_OUT));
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
                if (quiet) begin
                    noisy_run <= '0;
                    if (!locked) begin
                        if (quiet_run == 4'(LOCK_WIN - 1)) begin
                            locked    <= 1'b1;
                            ph0       <= ph;
                            quiet_run <= '0;
                        end else quiet_run <= quiet_run + 1'b1;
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
                cyc <= cyc + 1'b1;
                n1  <= n1_f;
            end
        end
    end

endmodule
