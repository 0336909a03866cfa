`timescale 1ps/1ps
// seq: the start-up sequencer of deltatile.
//
// States (st, as STATUS.STATE reads them, 3 bits; code 7 is not used):
//   0 RESET     one cycle after reset, a restart or a retry, or until the trim's dither has
//               ended and its last step is in the accumulator (its last words still move the
//               divider's cycles by whole periods, which band search would count; in the logic
//               bench a hop during tracking then picked band 0): the trim's quiet (its own phase 0
//               for two edges) and the phase that frac_acc has taken (phi_q, handed back beside the
//               residue) read 0 at two falling edges in a row (taken0, registered twice here: the
//               word is sampled from the clk_div domain). The trim's quiet alone read the trim's own
//               phase: a phi0 edge missed at the dither's last comparison (a slip) delayed the
//               last step by one divider edge, into band search's first count; the phase taken
//               follows the step to the edge that adds it, however many edges the crossing
//               takes. At most CROSS_WAIT cycles for the phase taken (a divider with no edge never
//               adds it, and band search then fails on its own count); and, before band search,
//               until the channel committed last is in the divider (chan_cross's busy, at most
//               CROSS_WAIT cycles: a divider that never takes it leaves band search to fail).
//               After a sequence in which the dither never ran both read 0 throughout, and RESET
//               lasts its one cycle.
//   1 SEARCH    hold = 1 (vctrl held at its preset), band_search runs; it ends in SETTLE, or in
//               FAIL when no band reaches the channel. Skipped when the band is overridden.
//   2 SETTLE    hold = 0: the loop pulls in for SETTLE cycles (and, past them, until the
//               channel is in the divider, at most CROSS_WAIT more), then LOCKWAIT.
//   4 LOCKWAIT  lock_det runs on bb's changes and the cycle count (the trim's dither off); on
//               lock, TRIM when a cold start is owed (trim_en, and no cold start has ended well
//               since reset or since TRIM_EN was set: trim_ok = 0 when SETTLE ended), else
//               LOCKED; FAIL after LOCK_TIMEOUT cycles (LOCK_FAIL).
//   3 TRIM      the DAC-gain trim's cold start (dac_trim), entered only from a plain lock, with
//               lock watched: lock_det stays on, by the cycle count and the slip alone while the
//               cold start runs (its dither makes bb's count binomial, and the trim's tracker
//               is still seeking the decision point, so bb's test rests: ld_cnt_only). A loss of
//               lock restarts the cold start: LOCKWAIT, and TRIM again on a new lock (the trim's
//               run falls and rises, and a run that rises before a cold start has ended is a new
//               one, from GAIN), COLD_MAX times in one sequence (RETRY.COLD counts them); one
//               more loss is TRIM_FAIL (FAIL). When the cold start ends at an end stop (sat),
//               FAIL (TRIM_FAIL, TRIM_SAT). When it ends otherwise (well, or with DP_FAIL, which
//               keeps GAIN and goes on), CONFIRM more cycles of lock with lock_det's whole test
//               (its windows see a loss that began in the cold start's last comparisons, which
//               the detector would otherwise report only after the word was kept), then LOCKED.
//               The word is kept only by that way out. Every other way out of TRIM (a loss of
//               lock, in the cold start or in CONFIRM, to LOCKWAIT or, at COLD_MAX, to FAIL; a
//               restart) refuses it: trim_clr, the trim's en low for one cycle, clears done, so
//               that the next run is a cold start from GAIN and the sequence after a retry or a
//               restart owes one (cold_pend follows !trim_ok). Before, only a loss in CONFIRM
//               below COLD_MAX cleared it: a loss in CONFIRM at COLD_MAX went to FAIL with done
//               and trim_ok set, and the retry skipped the cold start and tracked from the very
//               word that CONFIRM had refused; a restart in CONFIRM kept it as well. The way out
//               at an end stop keeps the flags (TRIM_SAT, read in FAIL; trim_ok is 0, so a cold
//               start is owed all the same). TRIM_EN cannot fall in TRIM: any change of it is a
//               restart (regs.sv), and a restart goes to RESET first.
//   5 LOCKED    locked = 1; on a loss of lock back to LOCKWAIT (the timeout runs again), so a
//               loop that recovers by itself is locked again, and one that does not fails and
//               retries; RETRY.MAX such losses at most (RETRY.LOSS counts them): the next one is
//               LOCK_FAIL, parked at once (no retry: a loop that keeps losing the lock it finds
//               would otherwise go between LOCKED and LOCKWAIT for ever, each entry into LOCKWAIT
//               starting its time-out again). The count is cleared by a restart, a reset, a
//               retry, and by LOCK_HOLD cycles of LOCKED in one stretch: losses that far apart are
//               separate events that the loop recovered from (a supply step, a kick), and a count
//               that only a restart cleared would park a loop after RETRY.MAX of them over its
//               life.
//   6 FAIL      the safe state: hold = 1 (vctrl at its preset, the ring in its band at a known
//               frequency, whatever the pump does), cal_failed = 1, locked = 0, and the cause in
//               the flags (BAND_FAIL, TRIM_FAIL, LOCK_FAIL). After FAIL_HOLD cycles a retry: the
//               whole sequence from RESET again (band search, lock, the cold start when owed),
//               while fewer than RETRY.MAX retries have been made since the last restart or
//               reset (RETRY.COUNT), and, after a FAIL from LOCKED's losses, while RETRY.LOSS is
//               below RETRY.MAX; else it stays, parked (RETRY.PARKED), until a restart (a
//               register write or reset) or a larger RETRY.MAX (a retry then follows at once if
//               FAIL_HOLD has passed). RETRY.MAX = 0: parked at the first failure, and at the
//               first loss of lock in LOCKED. A retry clears the cause flags; a sequence that
//               fails again sets them for its own cause.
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
// trim_live is trim_run one cycle late (dac_trim's own run_d): the trim's word is its run's from
// the second cycle of a run (the first loads GAIN at a cold start), so deltatile_ctrl hands
// residue_mod the trim's word while trim_run and trim_live, or while its last result is good.
// restart (a channel commit, a band override or control register write) sends any state to
// RESET and clears RETRY.COUNT and RETRY.LOSS. RST_RELEASED = 1 (the band-override register's
// reset value enabled) starts from SETTLE at reset, hold = 0 from the first cycle; 0 starts
// from SEARCH, hold = 1.
//
// Parameters (defaults): SETTLE = 2048 cycles (8.2 us), LOCK_TIMEOUT = 16384 (65.5 us),
// FAIL_HOLD = 16384 (65.5 us parked before each retry: a cause that passes, a supply or
// temperature step or a kick during acquisition, has passed; it also keeps a loop that cannot
// lock from cycling its band search back to back), COLD_MAX = 2 (0 to 3: RETRY.COLD and
// cold_cnt have two bits, and an elaboration check refuses more), CONFIRM = 768 (three of
// lock_det's windows: the UNLOCK_WIN = 2 noisy windows of a loss and the one in progress),
// CROSS_WAIT = 64 (the crossing takes three clk_div edges and two clk_ref edges), LOCK_HOLD =
// 16384 (65.5 us of LOCKED that clear RETRY.LOSS: as long as LOCKWAIT's time-out, sixteen of
// lock_det's windows; a loop whose losses of lock come closer together than that is flapping).
// Every count lies within cnt's 17 bits (an elaboration check).
// Clock: the falling edge of clk_ref. Reset (asynchronous, active low).

module seq #(
    parameter int SETTLE       = 2048,
    parameter int LOCK_TIMEOUT = 16384,
    parameter int FAIL_HOLD    = 16384,
    parameter int COLD_MAX     = 2,
    parameter int CONFIRM      = 768,
    parameter int CROSS_WAIT   = 64,
    parameter int LOCK_HOLD    = 16384,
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
    input  logic       taken0,        // the phase that frac_acc has taken reads 0 (phi_q == 0)
    input  logic       chan_busy,     // chan_cross: a committed channel not yet in the divider
    input  logic [3:0] retry_max,     // RETRY.MAX: retries of a failed sequence before parking
    output logic [2:0] st,
    output logic       bs_run,
    output logic       trim_run,
    output logic       trim_live,     // trim_run one cycle late: the run's word is the trim's own
    output logic       trim_clr,      // one cycle: the cold start's word refused (a new one runs)
    output logic       ld_en,
    output logic       ld_cnt_only,   // lock_det: watch by the cycle count and the slip only
    output logic       hold,
    output logic       locked,
    output logic       cal_failed,
    output logic       parked,        // in FAIL with no retry left
    output logic [3:0] retry_cnt,     // retries made since the last restart or reset
    output logic [3:0] lol_cnt,       // losses of lock in LOCKED (RETRY.LOSS)
    output logic [1:0] cold_cnt,      // cold starts restarted in this sequence
    output logic       f_band,        // FAIL causes, sticky until restart or retry
    output logic       f_trim,
    output logic       f_lock
);

    localparam logic [2:0] S_RESET = 3'd0, S_SEARCH = 3'd1, S_SETTLE = 3'd2, S_TRIM = 3'd3,
                           S_LOCKWAIT = 3'd4, S_LOCKED = 3'd5, S_FAIL = 3'd6;

    // cold_cnt and RETRY.COLD have two bits; cnt counts every wait in its 17 bits
    if (COLD_MAX < 0 || COLD_MAX > 3) begin : g_cold_max
        $error("seq: COLD_MAX must lie within 0..3 (cold_cnt and RETRY.COLD have two bits)");
    end
    if (SETTLE < 1 || LOCK_TIMEOUT < 1 || FAIL_HOLD < 1 || CONFIRM < 1 || CROSS_WAIT < 1 ||
        LOCK_HOLD < 1 || SETTLE + CROSS_WAIT > 131071 || LOCK_TIMEOUT > 131071 ||
        FAIL_HOLD > 131071 || CONFIRM > 131071 || LOCK_HOLD > 131071) begin : g_counts
        $error("seq: SETTLE (+ CROSS_WAIT), LOCK_TIMEOUT, FAIL_HOLD, CONFIRM, LOCK_HOLD must lie within 1..131071 (cnt's 17 bits)");
    end

    logic [16:0] cnt;
    logic [2:0]  nx;
    logic        cold_pend;   // a cold start is owed in this sequence (set at SETTLE's end)
    logic        conf;        // in TRIM: the cold start has ended, its lock being confirmed
    logic        lol_park;    // in FAIL: entered from LOCKED at RETRY.MAX losses of lock
    logic        taken0_a, taken0_b;   // taken0 at the last two falling edges (registered)
    logic        retry, cold_again, conf_start, drop, lol_again, lol_stop, can_retry;

    // a retry is left: RETRY.COUNT below RETRY.MAX, and, after LOCKED's losses, RETRY.LOSS too
    assign can_retry = (retry_cnt < retry_max) && (!(lol_park || lol_stop) || lol_cnt < retry_max);

    always_comb begin
        nx         = st;
        retry      = 1'b0;
        cold_again = 1'b0;
        conf_start = 1'b0;
        drop       = 1'b0;
        lol_again  = 1'b0;
        lol_stop   = 1'b0;
        if (restart) begin
            nx = S_RESET;
            drop = (st == S_TRIM);    // a restart in TRIM refuses its word (CONFIRM's included)
        end else case (st)
            // until the trim's dither has ended and the phase that frac_acc has taken is back at
            // 0 (at most CROSS_WAIT cycles for the latter), and before band search until the
            // channel is in the divider (at most CROSS_WAIT cycles: a divider that never takes
            // it fails the search)
            S_RESET:    if (dither_quiet && ((taken0_a && taken0_b) || cnt >= 17'(CROSS_WAIT - 1)) &&
                            (band_ovr_en || !chan_busy || cnt >= 17'(CROSS_WAIT - 1)))
                            nx = band_ovr_en ? S_SETTLE : S_SEARCH;
            // cnt != 0: band_search keeps done from its last search until its first cycle of the
            // next (a restart by a single register write otherwise left SEARCH at once, band 0)
            S_SEARCH:   if (bs_done && cnt != 0) nx = bs_fail ? S_FAIL : S_SETTLE;
            // lock detection starts on the new channel (at most CROSS_WAIT cycles late)
            S_SETTLE:   if (cnt >= 17'(SETTLE - 1) && (!chan_busy || cnt >= 17'(SETTLE - 1 + CROSS_WAIT)))
                            nx = S_LOCKWAIT;
            S_LOCKWAIT: if (ld_locked) nx = (trim_en && cold_pend) ? S_TRIM : S_LOCKED;
                        else if (cnt == 17'(LOCK_TIMEOUT - 1)) nx = S_FAIL;
            // the cold start, lock watched: a loss (a slip, or the cycle count; lock_det's bb
            // test rests under the cold start's dither) restarts it after a new lock, COLD_MAX
            // times, then TRIM_FAIL; once it has ended, CONFIRM cycles of lock with lock_det's
            // whole test before LOCKED. A loss anywhere in TRIM refuses the word (drop: trim_clr)
            S_TRIM:     if (!ld_locked) begin
                            drop = 1'b1;
                            if (cold_cnt < 2'(COLD_MAX)) begin nx = S_LOCKWAIT; cold_again = 1'b1; end
                            else nx = S_FAIL;
                        end
                        // cnt != 0: the first cycle in TRIM still shows the flags of the cold
                        // start before
                        else if (!conf && trim_done && cnt != 0) begin
                            if (trim_fail) nx = S_FAIL;
                            else conf_start = 1'b1;
                        end
                        else if (conf && cnt == 17'(CONFIRM - 1)) nx = S_LOCKED;
            // a loss of lock: LOCKWAIT again, RETRY.MAX times while the count stands, then
            // LOCK_FAIL, parked
            S_LOCKED:   if (!ld_locked) begin
                            if (lol_cnt < retry_max) begin nx = S_LOCKWAIT; lol_again = 1'b1; end
                            else begin nx = S_FAIL; lol_stop = 1'b1; end
                        end
            // parked with hold = 1; after FAIL_HOLD cycles a retry (the whole sequence) while
            // RETRY.MAX allows one
            S_FAIL:     if (cnt >= 17'(FAIL_HOLD - 1) && can_retry) begin
                            nx = S_RESET; retry = 1'b1;
                        end
            default:    nx = S_FAIL;
        endcase
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            st         <= RST_RELEASED ? S_SETTLE : S_SEARCH;
            cnt        <= '0;
            bs_run     <= !RST_RELEASED;
            trim_run   <= 1'b0;
            trim_live  <= 1'b0;
            trim_clr   <= 1'b0;
            ld_en      <= 1'b0;
            ld_cnt_only <= 1'b0;
            hold       <= !RST_RELEASED;
            locked     <= 1'b0;
            cal_failed <= 1'b0;
            parked     <= 1'b0;
            retry_cnt  <= '0;
            lol_cnt    <= '0;
            lol_park   <= 1'b0;
            cold_cnt   <= '0;
            cold_pend  <= 1'b0;
            conf       <= 1'b0;
            taken0_a   <= 1'b1;
            taken0_b   <= 1'b1;
            f_band     <= 1'b0;
            f_trim     <= 1'b0;
            f_lock     <= 1'b0;
        end else begin
            st       <= nx;
            cnt      <= (nx != st || conf_start) ? '0 : (cnt == '1) ? cnt : cnt + 1'b1;
            bs_run   <= (nx == S_SEARCH);
            trim_run <= trim_en && ((nx == S_TRIM) || (nx == S_LOCKED && trim_ok));
            trim_live <= trim_run;
            // a way out of TRIM other than LOCKED (and than an end stop, whose flags stay to be
            // read): the word is not kept (en = 0 for a cycle clears done, so the next run is a
            // cold start)
            trim_clr <= drop;
            ld_en    <= (nx == S_LOCKWAIT) || (nx == S_TRIM) || (nx == S_LOCKED);
            ld_cnt_only <= (nx == S_TRIM) && !(conf || conf_start);
            hold     <= (nx == S_SEARCH) || (nx == S_FAIL);
            locked   <= (nx == S_LOCKED);
            cal_failed <= (nx == S_FAIL);
            parked   <= (nx == S_FAIL) && !can_retry;
            conf     <= (nx == S_TRIM) && (conf || conf_start);
            taken0_a <= taken0;
            taken0_b <= taken0_a;
            if (restart) retry_cnt <= '0;
            else if (retry && retry_cnt != 4'hF) retry_cnt <= retry_cnt + 1'b1;
            // RETRY.LOSS: cleared by a restart or a retry (a new sequence) and by LOCK_HOLD
            // cycles of LOCKED in one stretch
            if (nx == S_RESET) lol_cnt <= '0;
            else if (lol_again) lol_cnt <= lol_cnt + 1'b1;
            else if (st == S_LOCKED && cnt == 17'(LOCK_HOLD - 1)) lol_cnt <= '0;
            if (nx == S_RESET) lol_park <= 1'b0;
            else if (lol_stop) lol_park <= 1'b1;
            if (nx == S_RESET) cold_cnt <= '0;
            else if (cold_again) cold_cnt <= cold_cnt + 1'b1;
            if (st == S_SETTLE && nx == S_LOCKWAIT) cold_pend <= trim_en && !trim_ok;
            else if (nx == S_RESET || (st == S_TRIM && nx == S_LOCKED)) cold_pend <= 1'b0;
            if (nx == S_RESET) begin
                f_band <= 1'b0;
                f_trim <= 1'b0;
                f_lock <= 1'b0;
            end else if (nx == S_FAIL && st != S_FAIL) begin
                f_band <= (st == S_SEARCH);
                f_trim <= (st == S_TRIM);
                f_lock <= (st == S_LOCKWAIT) || (st == S_LOCKED);
            end
        end
    end

endmodule
