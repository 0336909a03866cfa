`timescale 1ps/1ps
// seq: the start-up sequencer of deltatile.
//
// States (st, as the STATUS register reads them):
//   0 RESET     one cycle after reset or a restart, or until the trim's dither has ended (three
//               or four cycles after a restart that stopped it: its last words still move the
//               divider's cycles by whole periods, which band search would count; in the logic
//               bench a hop during tracking then picked band 0).
//   1 SEARCH    hold = 1 (vctrl held at its preset), band_search runs; it ends in SETTLE, or in
//               FAIL when no band reaches the channel. Skipped when the band is overridden.
//   2 SETTLE    hold = 0: the loop pulls in for SETTLE cycles.
//   3 TRIM      the DAC-gain trim's cold start (dac_trim, when trim_en and its cold start has
//               not ended since reset or since TRIM_EN was set); it ends in LOCKWAIT, or in FAIL
//               when the trim saturates (a trim whose bb never toggled at its threshold keeps
//               the register's gain and goes on: DP_FAIL in STATUS). Lock is declared after it.
//               Skipped once a cold start has ended well (trim_ok: done, neither sat nor
//               dp_fail): a restart (a channel write, a band override, CTRL.RESTART) then keeps
//               the trim's word and goes from SETTLE to LOCKWAIT; after a cold start that ended
//               at an end stop or with DP_FAIL, a restart runs the cold start again.
//   4 LOCKWAIT  lock_det runs; LOCKED when it reports lock, FAIL after LOCK_TIMEOUT cycles.
//   5 LOCKED    locked = 1; on loss of lock back to LOCKWAIT (the timeout runs again), so a loop
//               that recovers by itself is locked again, and one that does not is parked.
// trim_run is 1 in TRIM when trim_en, and in LOCKED when trim_ok besides: the trim's cold start,
// then its tracking in the background (its dither on) while the loop is locked. After a cold start
// that ended in DP_FAIL the trim stays idle in LOCKED (its word the register's, no dither): a rise
// of run in LOCKED would begin a new cold start there (dac_trim begins one at every rise of run
// after DP_FAIL), in the background, with the dither on, and clear DP_FAIL at once (the logic
// bench's case cold, 2026-12-20: DP_FAIL read 0 at lock). Not in LOCKWAIT: the dither makes bb's
// count over lock_det's windows binomial (in the model 75 to 84 % of the windows were quiet
// under it, at 16+1/64, 16+1/8, 16.0 and 16.3), so lock_det reads the loop without it and lock
// is found as it was before the trim ran in the background. In LOCKED, with the dither on,
// lock_det reads the trim's tracker in place of bb's count (rtl/lock_det.sv).
//   6 FAIL      the safe state: hold = 1 (vctrl at its preset, the ring in its band at a known
//               frequency, whatever the pump does), cal_failed = 1, locked = 0, and the cause in
//               the flags. It stays there until a restart (a register write or reset).
// restart (a write to the channel, band override or control register) sends any state to RESET.
// RST_RELEASED = 1 (the band-override register's reset value enabled) starts from SETTLE at
// reset, hold = 0 from the first cycle; 0 starts from SEARCH, hold = 1.
//
// Parameters (defaults): SETTLE = 2048 cycles (8.2 us), LOCK_TIMEOUT = 16384 (65.5 us).
// Clock: the falling edge of clk_ref. Reset (asynchronous, active low).

module seq #(
    parameter int SETTLE       = 2048,
    parameter int LOCK_TIMEOUT = 16384,
    parameter bit RST_RELEASED = 1'b0
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       restart,       // one-cycle pulse from regs
    input  logic       band_ovr_en,
    input  logic       trim_en,
    input  logic       bs_done,
    input  logic       bs_fail,
    input  logic       trim_done,     // the trim's cold start has ended (it stays 1 after)
    input  logic       trim_ok,       // done, and neither sat nor dp_fail: no cold start needed
    input  logic       trim_fail,     // the cold start's result is at an end stop (sat)
    input  logic       ld_locked,
    input  logic       dither_quiet,  // dac_trim's dither has ended (its words 0)
    output logic [2:0] st,
    output logic       bs_run,
    output logic       trim_run,
    output logic       ld_en,
    output logic       hold,
    output logic       locked,
    output logic       cal_failed,
    output logic       f_band,        // FAIL causes, sticky until restart
    output logic       f_trim,
    output logic       f_lock
);

    localparam logic [2:0] S_RESET = 3'd0, S_SEARCH = 3'd1, S_SETTLE = 3'd2, S_TRIM = 3'd3,
                           S_LOCKWAIT = 3'd4, S_LOCKED = 3'd5, S_FAIL = 3'd6;

    logic [16:0] cnt;
    logic [2:0]  nx;

    always_comb begin
        nx = st;
        if (restart) nx = S_RESET;
        else case (st)
            // until the trim's dither has ended (its last words still move the divider's cycles)
            S_RESET:    if (dither_quiet) nx = band_ovr_en ? S_SETTLE : S_SEARCH;
            // cnt != 0: band_search keeps done from its last search until its first cycle of the
            // next (a restart by a single register write otherwise left SEARCH at once, band 0)
            S_SEARCH:   if (bs_done && cnt != 0) nx = bs_fail ? S_FAIL : S_SETTLE;
            S_SETTLE:   if (cnt == 17'(SETTLE - 1)) nx = (trim_en && !trim_ok) ? S_TRIM : S_LOCKWAIT;
            // cnt != 0: the first cycle in TRIM still shows the flags of the cold start before
            S_TRIM:     if (!trim_en) nx = S_LOCKWAIT;
                        else if (trim_done && cnt != 0) nx = trim_fail ? S_FAIL : S_LOCKWAIT;
            S_LOCKWAIT: if (ld_locked) nx = S_LOCKED;
                        else if (cnt == 17'(LOCK_TIMEOUT - 1)) nx = S_FAIL;
            S_LOCKED:   if (!ld_locked) nx = S_LOCKWAIT;
            S_FAIL:     nx = S_FAIL;
            default:    nx = S_FAIL;
        endcase
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            st         <= RST_RELEASED ? S_SETTLE : S_SEARCH;
            cnt        <= '0;
            bs_run     <= !RST_RELEASED;
            trim_run   <= 1'b0;
            ld_en      <= 1'b0;
            hold       <= !RST_RELEASED;
            locked     <= 1'b0;
            cal_failed <= 1'b0;
            f_band     <= 1'b0;
            f_trim     <= 1'b0;
            f_lock     <= 1'b0;
        end else begin
            st       <= nx;
            cnt      <= (nx != st) ? '0 : cnt + 1'b1;
            bs_run   <= (nx == S_SEARCH);
            trim_run <= trim_en && ((nx == S_TRIM) || (nx == S_LOCKED && trim_ok));
            ld_en    <= (nx == S_LOCKWAIT) || (nx == S_LOCKED);
            hold     <= (nx == S_SEARCH) || (nx == S_FAIL);
            locked   <= (nx == S_LOCKED);
            cal_failed <= (nx == S_FAIL);
            if (nx == S_RESET) begin
                f_band <= 1'b0;
                f_trim <= 1'b0;
                f_lock <= 1'b0;
            end else if (nx == S_FAIL && st != S_FAIL) begin
                f_band <= (st == S_SEARCH);
                f_trim <= (st == S_TRIM);
                f_lock <= (st == S_LOCKWAIT);
            end
        end
    end

endmodule
