`timescale 1ps/1fs
// tb_logic: the logic bench's cases. deltatile_ctrl (the product's logic, its own reset values)
// with its loops closed around loop_model (the real-number model of the analog loop). One case a
// run, chosen by +case=NAME; the run prints "case NAME: P passed, F failed", "cal_refused NAME"
// where the logic refused a calibration that cannot succeed (flagged and parked, never locked),
// and ends with $finish (or $fatal on a failed check). The two checks of the trim's result
// (check_trim) carry a tag and print, passed or failed, a line "tagged CASE TAG pass|fail:
// FIGURE (tolerance TOL)", a failed one also "FAIL CASE [TAG]: ..." (trim_tol: the word within
// TRIM_TOL of exact cancellation; trim_flags: the cold start done, not at an end stop, no
// DP_FAIL): the runner counts the failed tagged checks of the cases it lists apart
// (benches/logic.tcl, its listed misses).
// Two simulators run this file and loop_model.sv: Icarus every case but the five full cold starts
// (trim_hi, trim_lo, dp_lo, dp_hi, trim_slip), Verilator (--timing, two-state) those five
// (benches/logic.tcl, vl_cases). Both print the same lines for every case (all 17 in the Verilator build, a scratch
// run of 2026-12-22 00:24 UTC, against the bench's Icarus run of 2026-12-21 23:51 UTC: the same
// but for the result line's count of cycles, one apart, lk_prev below; with the loop model's
// divider edge by edge, band_n12, pull_above, async_chan, refuse and lol in both, 2026-12-22 19:54
// to 19:57 UTC, scratch: the same but for that count and async_chan's count of reference edges in band
// search, one apart, the same race at its print); the file keeps to what
// both take (sgn below for a signed format). In Verilator no bit is ever unknown, so the checks of
// unknown outputs pass there by construction: Icarus runs them in the other cases and the reset
// test.
//
// Cases (docs in benches/logic.tcl):
//   cold       no register written: band search, release, the trim's cold start at 16.0 (an
//              integer channel: the comparisons' timings lie a whole period apart, and bb is a
//              constant at its threshold unless the output's spread reaches it: DP_FAIL with
//              GAIN kept, or a word within 1 % of exact), lock. The cold start is shortened by
//              the bench (SKIP_AT, SKIP_LEFT: what it checks is the flags at its end)
//   hop_in     16+3/64 locked (the trim preset as a cold start that ended well leaves it:
//              preset_trim), then a hop to 16+1/64 (same band): no cold start (the sequencer goes
//              from SETTLE to LOCKWAIT), the word kept at the write, relock, band kept, the word
//              within 1 % of exact at both (16+3/64, not 16+1/8: at 16+1/8 the comparisons'
//              timings lie 1/8 of a period apart, and with the parameters' decision point none
//              lies within the output's spread of it: the cold start there ends in DP_FAIL, which
//              the model shows too)
//   hop_across 16+1/64 locked (the trim preset), then a hop to 20+1/64: another band, no cold
//              start (the word kept), relock within 1 ppm. Fractional channels: at 16.0 and 20.0
//              each cold start ends in DP_FAIL, so the old case ran two cold starts, whose
//              1.05 ms each hid how soon lock was declared after the hop
//   trim_hi    DAC gain x1.2 at 16+1/64 (below ORD2_N: the first-order dither), the decision
//              point where the parameters put it: the cold start takes the word to within 1 % of
//              exact cancellation; then HOLD_N cycles locked with the word held and the dither
//              off (below ORD2_N the trim does not track): no loss of lock, lock_det's plain
//              test in most windows, W unchanged, the word still within 1 %. Locked with the
//              dither on (N >= ORD2_N): track_hop
//   trim_lo    the cold start from a gain word 20 % low (GAIN = 410) at 16+1/64 (below ORD2_N:
//              the first-order dither): within 1 %; then HOLD_LO cycles locked, in which the
//              trim holds its word with the dither off (no update, no dithered cycle)
//   dp_lo      the decision point at the low end of its spread over a die's mismatch at tt
//              (+dp_l0_ps=PS, the decision point less L0 in ps: benches/logic.tcl holds the
//              value and the run it comes from): within 1 %, or DP_FAIL where bb never toggles
//              there (printed, a failed check; benches/logic.tcl lists it as a miss)
//   dp_hi      at the high end (+dp_l0_ps=PS): the same
//   dp_out     the decision point 1 ns before the parameters': bb is 0 at every comparison, the
//              cold start says so (DP_FAIL) and keeps GAIN (512); the loop still locks (lock_det
//              reads only changes of bb, and the cycle count: with bb constant, after
//              LOCK_WIN_SAT windows). The cold start shortened
//   track_hop  DAC gain x1.1 at 22+1/64 (the trim preset; N >= ORD2_N, where the trim tracks
//              in lock), locked, within 1 %; then a channel write (22+3/64, CHAN_F only) while
//              the trim tracks: TRIM_DONE stays 1, no cold start, the word kept at the write,
//              relock; then HOLD_N cycles locked with the trim tracking (its dither on): the
//              trim still updates its word (in the first 20000), no loss of lock (lock_det's
//              windows, and the count test of bb alone as lock_det made it before it read the
//              trim's tracker, are printed), the tracker's test in most windows, the word still
//              within 1 % of exact (3/64: its levels, 3/64 of a period apart, reach the decision
//              point; at 1/8 none does, and the trim rightly holds). Below ORD2_N (16+x) the
//              trim holds its word in lock: trim_hi and trim_lo check that
//   lol        locked at 16+1/8, vctrl kicked by -0.2 V: lock lost, then regained, no cal_failed
//   regs       register read-back: every reset value, writes and reads, read-only fields
//   reset_mid  a reset while locked (the trim off before it): reset values at once, then the
//              start-up again to lock, the trim on again from CTRL's reset value (its cold start
//              at 16.0 shortened)
//   dem        dynamic matching on (units used evenly) and off (thermometer), with unit mismatch
//   lut        the shape table: +1/4 unit in every entry raises the mean of q by 1/4
//   noband     the ring at 0.4 of its speed, channel 24.0: no band reaches; cal_failed, then
//              RETRY.MAX (3) retries and parked: RETRY.PARKED read after the last, four band
//              searches
//   trimsat    DAC gain x0.8: its 16 units cover only 0.83 of a VCO period, so no word cancels
//              the residues above that; the cold start's word climbs past TRIM_MAX: cal_failed,
//              TRIM_FAIL and TRIM_SAT; with RETRY.MAX = 1 the retry's cold start saturates too,
//              then parked (RETRY.PARKED read); outside TRIM the saturated word never drives the
//              residue (GAIN does: mon_gain). Each cold start shortened once its word lies
//              SKIP2_SAT_OVER above TRIM_MAX (skip_cold_all)
//   step       (compiled with BAND_RST) a reference phase step at 16+1/8: theta to step_sv.txt
//   trim_slip  DAC gain x1.2 at 22+1/64 (N >= ORD2_N: the second-order dither, whose phase fills
//              the 18 bits of the phase word), on the product's own path: band search, SETTLE,
//              lock_det's lock, TRIM entered by the sequencer (once: no loss of lock restarts
//              it); in the cold start the reference's phase stepped SLIP_STEPS times (slip_steps)
//              so that phi0 slips (a reference period with no phi0 edge) and doubles (two in one
//              period) while the dither runs and lock holds; the bench counts both over the cold
//              start (at least ten of each, else the case does not test what it says) and, at
//              every comparison of the cold start, the phase that the trim pairs with the
//              residue (its phi_s) against the trim's own phase for that comparison (followed
//              through the crossing, frac_acc and the falling-edge registers by the bench
//              itself), and the residue less that phase on the accumulator's grid (F a phi0
//              edge, which copies no stage): no phase may differ but at a comparison that a near
//              capture reaches (the capture registers' model may take a phase word torn at
//              phase_d or phi_q, which heals at the next edge: a near phi_q reaches its own
//              comparison, a near phase_d the falling edges of the divider cycle in which
//              frac_acc hands it back, each counted a capture), and no grid step but within
//              SL_HEAL falling edges of a near capture (phase_d, phi_q or res_q, whose residue
//              may be torn too); then the word within 1 % of exact (check_trim), and lock
//   fast       the fast-lock mode (the trim off): locked at 16+1/8, the band overridden (a
//              restart, no hop: fast stays 0), then a 5 % hop (CHAN_F only): fast rises within 4
//              cycles of the write, stays 1 for exactly FAST.CYCLES (its reset value) cycles
//              with icode = FAST.ICODE and STATUS.FAST set, then icode is the band's again and
//              the loop relocks; with CTRL.FAST_EN = 0 a hop back leaves fast at 0 and icode at
//              the band's
//   async_chan the product's start (band search from reset, the trim off): in band search, with
//              phi0 at the band's own frequency and its phase drifting against the reference's
//              edges (the edges within 100 ps of each other counted and printed), CHAN_N = 20
//              staged (no restart, the divider still on 16.0), then CHAN_F = 1024 committed: one
//              restart; the loop locks at 20+1/64 in the model's band. Then 41 commits in turn of
//              16+0 and 20+1024, each a restart into band search, each written where the bench
//              predicts a phi0 edge within 30 ps of the commit's clk_ref edge (at least 20 must
//              be met by one within the capture window). The crossings' capture registers are
//              the model benches/logic/cdc_capture.sv (each bit old or new by a seeded draw where
//              its input changed within the flops' setup and hold window, 40 ps each side): the
//              divider's channel (chan_cross's n_d, f_d, read 50 ps after every phi0 edge,
//              after any late resolution) always one of the two whole channels, never N without
//              its F, changed once a commit; no near capture at the channel word (it is loaded
//              only while it stands still); the divider count's Gray code never torn; at least
//              100 near captures on the multi-bit crossings; every capture register's captures,
//              near captures and torn words printed (the residue's may be torn: its tolerance,
//              rtl/deltatile_ctrl.sv's "Crossings")
//   chan_pair  locked at 16+1/8 (the trim off), CHAN_N = 20 staged for 200 cycles (no restart,
//              still locked, the divider on 16 + 8192), then CHAN_F = 1024: the divider's channel
//              16 + 8192 or 20 + 1024 at every phi0 edge (never the new N with the old F, nor the
//              old N with the new F), changed once, one restart; relock at 20+1/64
//   refuse     13+1/8 accepted, band search's counts for each band within 2 of the tuning curves'
//              at the preset, the model's band 3, locked, then N = 11
//              and N = 25 committed with F = 1024: CHAN_REFUSED set, still LOCKED (no restart, no
//              fall of locked), CHAN_RUN 13, CHAN_F 8192, the divider on 13 + 8192, CHAN_N reads
//              the staged value, the frequency within 1 ppm of 13+1/8; then the ends of the
//              range, 12 and 24 (+1/8), taken: the first clears CHAN_REFUSED, each one restart,
//              CHAN_RUN and the divider on it; then 13+1/64 taken, and relock
//   retry_lock the trim off, bb forced to a pattern of 384 ones and 384 zeros (the model's
//              bb_flip: no window of lock_det quiet twice in a row): LOCKWAIT times out (LOCK_FAIL,
//              cal_failed, FAIL, RETRY 0x0003); the pattern removed while parked, the retry after
//              FAIL_HOLD locks, RETRY.COUNT 1, LOCK_FAIL and CAL_FAILED cleared
//   retry_cold the trim on at 16+1/64: TRIM entered from lock_det's lock (STATUS.LOCKED still 0),
//              a kick of -0.2 V on the filter 4000 comparisons into the cold start: LOCKWAIT,
//              RETRY.COLD 1; TRIM again on a new lock with a new cold start from GAIN (shortened),
//              then LOCKED, the cold start done, no end stop, two entries into TRIM, no retry
//   retry_fail the ring at 0.4 of its speed, 20+1/64, the trim off: band search fails (BAND_FAIL,
//              FAIL, hold 1, RETRY.COUNT 0, not parked 2000 cycles on); the ring's speed back, the
//              retry locks in the model's band, RETRY.COUNT 1
//   park       the ring at 0.4 of its speed at 24.0 (as noband), the trim off: four band searches
//              (the first and RETRY.MAX = 3 retries), then parked (RETRY 0x8303), still parked
//              20000 cycles on (no fifth search, hold 1, cal_failed 1, BAND_FAIL, never locked);
//              CTRL.RESTART ends the park (RETRY.COUNT 0, band search again)
//   cold_max   the trim on at 16+1/64, DAC gain x1.2: COLD_MAX + 1 losses of lock in the cold
//              start (a kick of -0.2 V at its comparison 4000, each time): the first COLD_MAX
//              back to LOCKWAIT (RETRY.COLD 1, 2) and TRIM again with a new cold start from GAIN;
//              the last FAIL with TRIM_FAIL alone, the interrupted word (not GAIN) cleared and
//              GAIN on the residue; the retry after FAIL_HOLD takes a cold start from GAIN; GAIN
//              drove the residue at every falling edge outside TRIM and LOCKED (mon_gain)
//   conf_refuse COLD_MAX losses of lock in the cold start, then a cold start that ends well
//              (shortened: skip_cold_all) and a loss of lock in its CONFIRM cycles, at COLD_MAX:
//              FAIL, TRIM_FAIL, the word refused (TRIM_DONE 0, the gain word back to GAIN from
//              the trim's word), the retry a cold start from GAIN; mon_gain as cold_max
//   conf_restart a cold start that ends well (shortened), then CTRL.RESTART in its CONFIRM
//              cycles: TRIM_DONE 0, GAIN on the residue, and the next sequence takes a cold start
//   retry_raise the ring at 0.4 of its speed at 20+1/64, RETRY.MAX = 1: two band searches, parked
//              (RETRY 0x8101), still parked FAIL_HOLD later; the ring's speed back four cycles
//              before RETRY.MAX is raised to 3 while parked: a retry at once with no restart
//              (RETRY 0x0203), which locks in the model's band (or one within a count of it)
//   retry_zero RETRY.MAX = 0, no band reaches 24.0: parked at the first failure (RETRY 0x8000),
//              one band search only, FAIL_HOLD later still
//   flap       the trim off, locked at 16+1/8, bb forced noisy (bb_flip) until lock is lost, then
//              released to relock: RETRY.LOSS counts each loss, LOCK_HOLD cycles locked clear it;
//              then RETRY.MAX (3) losses close together back to LOCKWAIT, the fourth LOCK_FAIL,
//              parked (RETRY 0x8033), no retry FAIL_HOLD later; a restart ends the park and
//              clears RETRY.LOSS; with RETRY.MAX = 0 the first loss parks
//   tail_slip  the trim tracking with its dither on at 22+1/64 (preset), then CTRL.RESTART whose
//              dither's last step meets a slip of phi0 (the logic's phi0 made TS_LATE late from
//              the step on: tail_late), twice: band search begins only once frac_acc has taken
//              that step (its phase taken and the crossing register 0 at every falling edge in
//              SEARCH); each time the channel committed again in band search, and relock
//   band_n12   band search at 12+1/64 from the product's start (the trim off): band 7's divider
//              edges at the preset come every 1.56 ns, the fastest of any channel; every band's
//              count within 2 of the tuning curves' at the preset, the model's band chosen
//              (band 3, not band 7), lock within 1 ppm
//   pull_above the loop released with the ring 24 % above the channel (18+1/8 in band 6 by the
//              band override, vctrl at the preset: 5.61 GHz against 4.53): the divider's edges at
//              the ring's own rate after the release (over the first 128 reference periods more
//              than 1.1 a period, and within 2 of the ring's frequency's count), the pfd's frequency action (edges lost in its blanking or on a set flop), lock
//              within 1 ppm
// Every case also checks the loop model's divider: every cycle's mmd taking points timed and no
// phi0 edge driven after its time (the model's reading between its events, loop_model.sv).
// Every case also checks, at every cycle: no output bit unknown after reset, locked and
// cal_failed never both 1, and at each rise of locked the loop's frequency error over the last
// 256 reference periods under LOCK_PPM_MAX (no false lock). The cases lol, dem and lut run with
// the trim off (CTRL.TRIM_EN = 0), like fast: what they check is not the trim's, and each cold
// start costs N_COLD = 1048575 reference cycles. The frequency in lock is read over FREQ_N
// periods: the trim's dither moves the output's phase by about 2 ps rms (model), 0.7 ppm over
// 1024 periods. Full cold starts: trim_hi, trim_lo, dp_lo, dp_hi (what they check is the word the
// cold start reaches; trim_slip, the phase under slips); shortened: cold, dp_out, reset_mid,
// retry_cold, trimsat, conf_refuse, conf_restart (cold_max's cold starts are interrupted at
// their comparison 4000); preset: hop_in, hop_across, track_hop, tail_slip.

module tb_logic #(
    parameter int BAND_RST = -1,
    parameter int N_RST    = 16,
    parameter int F_RST    = 0
);

    localparam real LOCK_PPM_MAX = 100.0;
    localparam int  LOCK_WAIT    = 1200000; // a cold start (N_COLD = 1048575) after band search and SETTLE
    localparam int  FREQ_N       = 8192;
    localparam real TRIM_TOL     = 0.01;    // the trim's result within 1 % of exact cancellation
    // bb's decision point: the parameters' (model_params.svh's P_BB_OFF, after the lock point of
    // k = 0), moved by dp_off. dp_lo and dp_hi put it at +dp_l0_ps=PS from L0 (the ends of its
    // spread over a die's mismatch at tt; the values, and the run they come from, stand in
    // benches/logic.tcl, dp_l0_ps); without +dp_l0_ps those cases stop ($fatal).
    real dp_off = 0.0;
    real dp_l0_ps;
    // Shortened cold starts (cases cold, dp_out, trimsat: what they check is the cold start's
    // flags at its end, not its word): after SKIP_AT comparisons of the cold start the bench
    // moves the trim's count k on to its last SKIP_LEFT comparisons (the gear goes by the count
    // of updates, which the move leaves as it is).
    localparam int SKIP_AT   = 32768;
    localparam int SKIP_LEFT = 16384;
    localparam int HOLD_N    = 65536;   // trim_hi (dither off), track_hop (on): 256 windows locked
    localparam int HOLD_LO   = 4096;    // trim_lo: locked below ORD2_N, the word held, dither off

    logic        clk_ref, clk_div_m, bb;
    // phi0 as the logic sees it: the model's, or, while tail_slip makes its edges late (ts_sel),
    // a copy of each of them TS_LATE later (clk_div_l, below)
    wire         clk_div;
    bit          ts_sel = 1'b0;
    logic        clk_div_l = 1'b0;
    assign clk_div = ts_sel ? clk_div_l : clk_div_m;
    logic        rst_n = 1'bx;
    logic [4:0]  ratio;
    logic [15:0] k;
    logic [2:0]  band;
    logic [3:0]  icode;
    logic        hold, fast, locked, cal_failed;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_addr = 8'd0;
    logic [15:0] reg_wdata = 16'd0, reg_rdata;

    deltatile_ctrl #(.N_RST(N_RST), .F_RST(F_RST), .BAND_RST(BAND_RST), .K_LAG(1)) dut (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .bb(bb),
        .ratio(ratio), .k(k), .band(band), .icode(icode), .hold(hold), .fast(fast),
        .locked(locked), .cal_failed(cal_failed),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

    loop_model m (
        .clk_ref(clk_ref), .clk_div(clk_div_m), .bb(bb),
        .ratio(ratio), .k(k), .band(band), .icode(icode), .hold(hold), .fast(fast));

    // ------------------------------------------------------------------------- bookkeeping
    string case_name;
    int    cid;                 // the case's number in NAMES (Icarus matches a string case badly)
    bit    rec_step = 1'b0;
    localparam int NCASES = 35;
    string names [0:NCASES-1] = '{"cold", "hop_in", "hop_across", "trim_hi", "trim_lo", "dp_lo",
                                  "lol", "regs", "reset_mid", "dem", "lut", "noband", "trimsat",
                                  "step", "dp_hi", "dp_out", "fast", "track_hop", "trim_slip",
                                  "async_chan", "retry_lock", "retry_cold", "retry_fail", "park",
                                  "refuse", "chan_pair", "cold_max", "conf_refuse", "conf_restart",
                                  "retry_raise", "retry_zero", "flap", "tail_slip",
                                  "band_n12", "pull_above"};
    int n_pass = 0, n_fail = 0;
    int icode_tab [0:7];

    // "+" for a number whose sign bit is clear, "" for one whose sign bit is set (its own "-"
    // follows): "%s%.2f" with sgn(x), x prints what C's "%+.2f" prints; Icarus takes "%+.2f",
    // but it is not a format of the standard, and the Verilator build refuses it
    function automatic string sgn(input real x);
        logic [63:0] bits;
        bits = $realtobits(x);
        sgn = bits[63] ? "" : "+";
    endfunction

    task automatic check(input string name, input bit ok);
        if (ok) n_pass++;
        else begin n_fail++; $display("FAIL %s: %s", case_name, name); end
    endtask

    // A check with a tag, its figure and its tolerance: counted as check() counts, and a line
    // "tagged CASE TAG pass|fail: FIGURE (tolerance TOL)" whether it passes or fails.
    task automatic check_tagged(input string tag, input string name, input bit ok,
                                input string figure, input string tol);
        if (ok) n_pass++;
        else begin n_fail++; $display("FAIL %s [%s]: %s", case_name, tag, name); end
        $display("tagged %s %s %s: %s (tolerance %s)", case_name, tag, ok ? "pass" : "fail", figure, tol);
    endtask

    function automatic int unknowns();
        logic [35:0] v;
        v = {ratio, k, band, icode, hold, fast, locked, cal_failed, 2'b00};
        unknowns = 0;
        for (int i = 0; i < 36; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) unknowns++;
    endfunction

    // theta history (s), one value a reference period, for the frequency error
    real th_hist [0:255];
    int  th_i = 0;
    int  cyc = 0;
    int  false_locks = 0, both_flags = 0, unk_after_reset = 0, lock_rises = 0;
    real last_lock_ppm = 0.0;
    logic locked_d = 1'b0;

    function automatic real ppm_now();
        // frequency error over the last 256 periods: the drift of theta against time
        real a, b;
        a = th_hist[th_i % 256];          // the oldest
        b = th_hist[(th_i + 255) % 256];  // the newest
        ppm_now = (b - a) / (255.0 / m.P_FREF) * 1.0e6;
        if (ppm_now < 0) ppm_now = -ppm_now;
    endfunction

    always @(posedge clk_ref) begin
        th_hist[th_i % 256] = m.theta;
        th_i++;
        cyc++;
        if (rst_n === 1'b1) begin
            if (unknowns() != 0) unk_after_reset++;
            if (locked === 1'b1 && cal_failed === 1'b1) both_flags++;
            if (locked === 1'b1 && locked_d !== 1'b1) begin
                lock_rises++;
                last_lock_ppm = (th_i > 256) ? ppm_now() : 1.0e9;
                if (last_lock_ppm > LOCK_PPM_MAX) begin
                    false_locks++;
                    $display("  %s: locked rose at cycle %0d with a frequency error of %.1f ppm",
                             case_name, cyc, last_lock_ppm);
                end
            end
        end
        locked_d = locked;
    end

    // ------------------------------------------------------------------------- helpers
    task automatic wr(input logic [7:0] a, input logic [15:0] d);
        @(negedge clk_ref);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(negedge clk_ref);
        reg_we = 1'b0;
    endtask

    task automatic rd(input logic [7:0] a, output logic [15:0] d);
        @(negedge clk_ref);
        reg_addr = a;
        @(posedge clk_ref); @(negedge clk_ref);
        d = reg_rdata;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk_ref);
    endtask

    // wait for locked (returns 1) or cal_failed or max cycles
    task automatic wait_lock(input int max_cyc, output bit ok, output int took);
        took = 0;
        ok = 1'b0;
        while (took < max_cyc && locked !== 1'b1 && cal_failed !== 1'b1) begin
            @(posedge clk_ref);
            took++;
        end
        ok = (locked === 1'b1);
    endtask

    // start: reset, the model's start, reset released
    task automatic start();
        m.dp_shift = dp_off;
        #100 rst_n = 1'b0;
        #200;
        check("no output bit unknown in reset", unknowns() == 0);
        m.go = 1'b1;
        #10000;
        rst_n = 1'b1;
    endtask

    function automatic int xband(input int nn, input int fw);
        int j;
        j = (fw == 0) ? 0 : (fw == 1024) ? 1 : 2;
        xband = m.X_BAND[(nn - 12) * 3 + j];
    endfunction

    // a channel: CHAN_N staged, then CHAN_F, whose write commits both (rtl/regs.sv)
    task automatic set_chan(input int nn, input int fw);
        m.chan = nn + fw / 65536.0;
        wr(8'h01, nn[15:0]);
        wr(8'h02, fw[15:0]);
    endtask

    // the trim's result against exact cancellation: gain x dac_gain x gain_err = 1
    function automatic real trim_err();
        trim_err = dut.gain / 512.0 * m.P_DAC_GAIN * m.gain_err - 1.0;
    endfunction

    // Preset the trim as a cold start that ended well leaves it (cases whose checks are not the
    // cold start's: hop_in, hop_across, track_hop): the word of exact cancellation, T at the
    // decision point in the comparisons' timing ((P_BB_OFF + dp_shift) / Tv, in 1/65536 of a VCO
    // period at the channel chan), done = 1, no flag: the sequencer then skips TRIM (trim_ok),
    // and the trim tracks from the first LOCKED. Called in reset's release, before SETTLE ends.
    task automatic preset_trim(input real chan);
        int wd, tp;
        wd = $rtoi(512.0 / (m.P_DAC_GAIN * m.gain_err) + 0.5);
        tp = $rtoi((m.P_BB_OFF + m.dp_shift) * chan * m.P_FREF * 65536.0);
        @(posedge clk_ref);
        dut.u_trim.W       = 26'(wd) << 16;
        dut.u_trim.T       = 20'(tp);
        dut.u_trim.D       = 11'd512;
        dut.u_trim.n_upd   = 16'd9000;
        dut.u_trim.hit_end = 1'b0;
        dut.u_trim.sat     = 1'b0;
        dut.u_trim.dp_fail = 1'b0;
        dut.u_trim.frozen  = 1'b0;
        dut.u_trim.done    = 1'b1;
        $display("  %s: the trim preset: word %0d (exact %.2f), T %0d, done", case_name, wd,
                 512.0 / (m.P_DAC_GAIN * m.gain_err), tp);
    endtask

    // The shortened cold start (SKIP_AT, SKIP_LEFT above), in the background: once the cold start
    // has run SKIP_AT comparisons (and, with need_sat, once its word lies above TRIM_MAX), k moves
    // on to N_COLD - SKIP_LEFT. Printed, with the updates counted so far.
    bit skipped = 1'b0;
    task automatic skip_cold(input bit need_sat);
        fork begin
            while (!(dut.u_trim.run && !dut.u_trim.done && dut.u_trim.k >= 20'(SKIP_AT) &&
                     (!need_sat || dut.gain > 10'(dut.u_trim.TRIM_MAX))))
                @(posedge clk_ref);
            dut.u_trim.k = 20'(dut.u_trim.N_COLD - SKIP_LEFT);
            skipped = 1'b1;
            $display("  %s: the cold start shortened at comparison %0d: word %0d, %0d updates; k to %0d",
                     case_name, SKIP_AT, dut.gain, dut.u_trim.n_upd, dut.u_trim.N_COLD - SKIP_LEFT);
        end join_none
    endtask

    // Shorter still, for every cold start of the case (trimsat: the retry's too; conf_refuse and
    // conf_restart), re-armed once each shortened cold start has ended: once the cold start has
    // run SKIP2_AT comparisons and made SKIP2_UPD updates (more than TRIM_MARGIN = 512, so that
    // it does not end in DP_FAIL), and, with need_sat, its word lies above TRIM_MAX, k moves on
    // to its last SKIP2_LEFT comparisons. What these cases check is the way the cold start ends
    // (at an end stop, or well with a word that is not GAIN) and what the sequencer does then.
    // With need_sat the word must lie SKIP2_SAT_OVER above TRIM_MAX: the trim judges the word
    // at the cold start's last comparison (rtl/dac_trim.sv: sat when W reached an end of its
    // range, or the final word lies outside TRIM_MIN .. TRIM_MAX; a word that passed TRIM_MAX and
    // came back is not at an end stop), and the last SKIP2_LEFT comparisons still make some 80
    // updates of up to a word each at MU1: shortened at the first word above TRIM_MAX (577), both
    // of trimsat's cold starts ended at 575 (the logic bench, 2026-12-22 20:11 UTC, commit
    // 1aa0738), where the whole cold start climbs on towards the exact word (640 at DAC gain
    // x0.8: 564, 583, 604, 627 after 16384, 32768, 49152, 131072 comparisons, a scratch run of
    // trimsat unshortened in Verilator, 2026-12-22 20:30 UTC, logic)
    localparam int SKIP2_AT   = 4096;
    localparam int SKIP2_UPD  = 640;
    localparam int SKIP2_LEFT = 2048;
    localparam int SKIP2_SAT_OVER = 24;
    task automatic skip_cold_all(input bit need_sat);
        fork begin
            forever begin
                while (!(dut.u_trim.run && !dut.u_trim.done && dut.u_trim.k >= 20'(SKIP2_AT) &&
                         dut.u_trim.n_upd >= 16'(SKIP2_UPD) &&
                         (!need_sat || dut.trim_gain > 10'(dut.u_trim.TRIM_MAX + SKIP2_SAT_OVER))))
                    @(posedge clk_ref);
                $display("  %s: the cold start shortened at comparison %0d: word %0d, %0d updates; k to %0d",
                         case_name, dut.u_trim.k, dut.trim_gain, dut.u_trim.n_upd, dut.u_trim.N_COLD - SKIP2_LEFT);
                dut.u_trim.k = 20'(dut.u_trim.N_COLD - SKIP2_LEFT);
                skipped = 1'b1;
                while (dut.u_trim.run && !dut.u_trim.done) @(posedge clk_ref);
            end
        end join_none
    endtask

    // lock_det's windows while locked: the bb test as lock_det makes it, and the count test of the
    // detector before the trim's tracker (|n1 - n1_prev| > BB_TOL_OUT, two in a row a loss)
    bit mon_ld = 1'b0;
    int ld_win = 0, ld_plain = 0, ld_trk = 0, ld_other = 0, ld_noisy = 0, ld_old_noisy = 0,
        ld_old_loss = 0, ld_old_run = 0, ld_dn_max = 0, ld_dt_max = 0, ld_falls = 0;
    real ld_dn_sum2 = 0.0;
    always @(negedge clk_ref) begin
        if (mon_ld && dut.u_ld.en && dut.u_ld.end_win) begin
            ld_win++;
            if (dut.u_ld.use_plain) ld_plain++; else if (dut.u_ld.use_t) ld_trk++; else ld_other++;
            if (dut.u_ld.noisy) ld_noisy++;
            if (dut.u_ld.have_prev) begin
                ld_dn_sum2 += 1.0 * dut.u_ld.dn * dut.u_ld.dn;
                if (dut.u_ld.dn > ld_dn_max) ld_dn_max = dut.u_ld.dn;
                if (dut.u_ld.dn > dut.u_ld.BB_TOL_OUT) begin
                    ld_old_noisy++;
                    ld_old_run++;
                    if (ld_old_run == dut.u_ld.UNLOCK_WIN) begin ld_old_loss++; ld_old_run = 0; end
                end else ld_old_run = 0;
            end
            if (dut.u_ld.use_t && dut.u_ld.dt_mag > ld_dt_max) ld_dt_max = dut.u_ld.dt_mag;
        end
    end

    // trim_slip's monitor. Two tests of the pairing, at every falling edge of the cold start with
    // the dither running (1 ps after the edge):
    // (1) The trim's own phase for each comparison, followed as the logic carries it: the
    // crossing's capture takes the trim's phase at a phi0 edge (deltatile_ctrl's phase_d), its
    // second stage at the next (phase_q), frac_acc adds it at the one after and hands it back
    // (RES_LAG = K_LAG - 1 = 0 here), phi_q, phi_app and phi_s take it on the next three falling
    // clk_ref edges; the bench's own copy of each stage (sl_x, sl_x2, sl_acc, sl_q, sl_app, sl_s)
    // takes the trim's own phase (its register
    // phase, the words' difference) at the same edges: the trim's phi_s against sl_s. It says
    // that the phase paired with a residue is the trim's own, at the stages the bench copies.
    // (2) The accumulator's grid, which copies no stage: frac_acc adds F and the difference of
    // the phases it takes, and hands back the phase it took beside the residue, so residue less
    // phase moves by F at every phi0 edge (mod 2^16), whatever the phase. The quadruple's r_s -
    // phi_s at one comparison against the one before must then have moved by F times the phi0
    // edges between the two falling edges at which res_q took those residues (two intervals
    // before this one: sl_e3): a phase paired with a residue it was not added with, or a phase
    // added twice or not at all, leaves the grid.
    // And the phi0 edges since the falling edge before: none, a slip; two or more, a double edge.
    bit mon_slip = 1'b0;
    int sl_edges = 0, sl_miss = 0, sl_double = 0, sl_cmp = 0, sl_wrong = 0, sl_first = -1;
    int sl_e1 = 0, sl_e2 = 0, sl_e3 = 0, sl_grid_n = 0, sl_grid_bad = 0, sl_grid_first = -1;
    logic [15:0] sl_u, sl_u_prev;
    bit  sl_have_u = 1'b0;
    real sl_te0 = 0.0;
    logic signed [17:0] sl_x = '0, sl_x2 = '0, sl_acc = '0, sl_q = '0, sl_app = '0, sl_s = '0;
    // Each comparison off the bench's copy is put down to the near capture it comes from
    // (sl_tag_*, sl_pq_*: the id of a near capture whose word the stage holds, 0 none): a
    // phase_d capture at phi0 edge m is what the second stage phase_q takes at edge m + 1 and
    // frac_acc hands back from edge m + 2 to edge m + 3,
    // so it reaches every falling edge of that divider cycle (none when the cycle ends in the
    // same reference period, a double edge; two when it spans a slip) and no other; a phi_q
    // capture reaches its own comparison alone (the next falling edge takes phi again). Every
    // zero-delay race of the bench's copy with the design (a phi0 edge at the very time of a
    // falling edge) is a near capture of both (a change at the edge's time lies in the window),
    // so it is attributed the same way. Whether a capture was near is read 45 ps after its edge
    // (sl_pd_at, sl_pq_at), once the model's late resolution (T_H = 40 ps) has ended and well
    // before the next edge of its clock; sl_pd_falls[id] counts the falling edges that the
    // cycle of phase_d capture id reached, sl_off_pd[id] and sl_off_pq[id] its comparisons off.
    int sl_div_n = 0, sl_fall_n = 0, sl_pd_at = -1, sl_pq_at = -1, sl_pd_ids = 0, sl_pq_ids = 0;
    int sl_tag_acc = 0, sl_tag_x2 = 0, sl_tag_q = 0, sl_tag_app = 0, sl_tag_s = 0, sl_pq_app = 0, sl_pq_s = 0;
    // (ids up to SL_IDS - 1 are kept; a case with more near captures fails: sl_id_over)
    localparam int SL_IDS = 8192;
    int sl_pd_falls [0:SL_IDS-1];
    int sl_off_pd [0:SL_IDS-1];
    int sl_off_pq [0:SL_IDS-1];
    int sl_id_over = 0;
    int sl_pq_off, sl_pq_hit, sl_pq_max, sl_pd_off, sl_pd_hit, sl_pd_max, sl_pd_over, sl_pd_fmax;
    always @(posedge clk_div) begin
        if (rst_n !== 1'b1) begin sl_x = '0; sl_x2 = '0; sl_acc = '0; sl_tag_acc = 0; sl_tag_x2 = 0; end
        else begin
            sl_acc = sl_x2; sl_x2 = sl_x; sl_x = dut.u_trim.phase;
            // the capture at the edge before was near: its word is phase_q's now (sl_x2), and
            // frac_acc adds it at the next edge (sl_acc then): its id goes with sl_x2 to sl_acc
            sl_tag_acc = sl_tag_x2;
            sl_tag_x2 = 0;
            if (sl_pd_at == sl_div_n - 1) begin
                if (sl_pd_ids < SL_IDS - 1) begin
                    sl_pd_ids++;
                    sl_tag_x2 = sl_pd_ids;
                    sl_pd_falls[sl_tag_x2] = 0;
                    sl_off_pd[sl_tag_x2] = 0;
                end else sl_id_over++;
            end
        end
        sl_edges++;
        sl_div_n++;
    end
    // the watchers count the edges themselves (the same count as sl_div_n, sl_fall_n, which
    // the blocks above move at the same edges, in an order of their own)
    // and the near captures counted up to 45 ps after the edge before (sl_pd_base, sl_pq_base:
    // read there, not at the edge, where the capture may or may not have counted yet)
    int sl_pd_cnt = 0, sl_pq_cnt = 0, sl_pd_base = 0, sl_pq_base = 0;
    always @(posedge clk_div) begin : sl_pd_watch
        int e;
        e = sl_pd_cnt;
        sl_pd_cnt++;
        #45;
        if (dut.u_phase_d.n_near != sl_pd_base) sl_pd_at = e;
        sl_pd_base = dut.u_phase_d.n_near;
    end
    always @(negedge clk_ref) begin : sl_pq_watch
        int e;
        e = sl_pq_cnt;
        sl_pq_cnt++;
        #45;
        if (dut.u_phi_q.n_near != sl_pq_base) sl_pq_at = e;
        sl_pq_base = dut.u_phi_q.n_near;
    end
    // A phase word taken within the capture window of its change (the capture registers' model,
    // benches/logic/cdc_capture.sv: at phase_d, phi0's rising edge, or at phi_q, clk_ref's
    // falling edge) may be taken torn, and the design's tolerance is that it heals at the next
    // edge (rtl/deltatile_ctrl.sv, "Crossings"): a comparison whose phase differs from the
    // bench's copy counts in sl_near_diff when a near capture reaches it (the tags above), any
    // other in sl_wrong. For the grid's check, sl_gdraw_h holds the near captures of phase_d,
    // phi_q and the residue's (res_q) so far at each of the last SL_HEAL falling edges (a torn
    // residue leaves the grid for one comparison too: sl_grid_near); sl_draw_h the same without
    // res_q's.
    localparam int SL_HEAL = 6;
    int sl_draw_h [0:SL_HEAL-1] = '{0, 0, 0, 0, 0, 0};
    int sl_gdraw_h [0:SL_HEAL-1] = '{0, 0, 0, 0, 0, 0};
    int sl_hi = 0, sl_near_diff = 0, sl_draws = 0, sl_draw0 = -1, draws, gdraws, sl_grid_near = 0;
    always @(negedge clk_ref) begin
        if (rst_n !== 1'b1) begin
            sl_q = '0; sl_app = '0; sl_s = '0;
            sl_tag_q = 0; sl_tag_app = 0; sl_tag_s = 0; sl_pq_app = 0; sl_pq_s = 0;
        end else begin
            sl_s = sl_app; sl_app = sl_q; sl_q = sl_acc;
            sl_tag_s = sl_tag_app; sl_tag_app = sl_tag_q; sl_tag_q = sl_tag_acc;
            if (sl_tag_q != 0) sl_pd_falls[sl_tag_q] = sl_pd_falls[sl_tag_q] + 1;
            // phi_q's capture at the falling edge before (the word phi_app takes now)
            sl_pq_s = sl_pq_app;
            sl_pq_app = 0;
            if (sl_pq_at == sl_fall_n - 1) begin
                if (sl_pq_ids < SL_IDS - 1) begin
                    sl_pq_ids++;
                    sl_pq_app = sl_pq_ids;
                    sl_off_pq[sl_pq_app] = 0;
                end else sl_id_over++;
            end
        end
        sl_fall_n++;
        sl_e3 = sl_e2; sl_e2 = sl_e1; sl_e1 = sl_edges;
        if (mon_slip && dut.u_trim.run && !dut.u_trim.done && dut.u_trim.dith) begin
            if (sl_edges == 0) sl_miss++;
            if (sl_edges >= 2) sl_double++;
            if (sl_cmp == 0) sl_te0 = m.te_last;
            sl_edges = 0;
            #1;
            sl_cmp++;
            draws = dut.u_phase_d.n_near + dut.u_phi_q.n_near;
            if (sl_draw0 < 0) sl_draw0 = draws;
            sl_draws = draws - sl_draw0;
            if (dut.u_trim.phi_s !== sl_s) begin
                if (sl_pq_s != 0) begin
                    sl_near_diff++;
                    sl_off_pq[sl_pq_s] = sl_off_pq[sl_pq_s] + 1;
                end else if (sl_tag_s != 0) begin
                    sl_near_diff++;
                    sl_off_pd[sl_tag_s] = sl_off_pd[sl_tag_s] + 1;
                end else begin
                    sl_wrong++;
                    if (sl_first < 0) sl_first = dut.u_trim.k;
                end
            end
            sl_u = dut.u_trim.r_s - dut.u_trim.phi_s[15:0];
            gdraws = draws + dut.u_res_q.n_near;
            if (sl_have_u) begin
                sl_grid_n++;
                if (16'(sl_u - sl_u_prev) !== 16'(sl_e3 * dut.f_d)) begin
                    if (gdraws != sl_gdraw_h[sl_hi % SL_HEAL]) sl_grid_near++;
                    else begin
                        sl_grid_bad++;
                        if (sl_grid_first < 0) sl_grid_first = dut.u_trim.k;
                    end
                end
            end
            sl_u_prev = sl_u;
            sl_have_u = 1'b1;
            sl_draw_h[sl_hi % SL_HEAL] = draws;
            sl_gdraw_h[sl_hi % SL_HEAL] = gdraws;
            sl_hi++;
        end else begin
            sl_edges = 0;
            sl_have_u = 1'b0;
        end
    end

    // trim_slip's steps: the reference's phase moved later by SLIP_STEPS steps, one every
    // SLIP_EVERY comparisons of the cold start from SLIP_FIRST on, each of half a reference
    // period plus SLIP_OVER less L0 (the model's lock point, t_ref - t_phi0 in lock): t_ref -
    // t_phi0 jumps from L0 to T/2 + SLIP_OVER, phi0 then lies SLIP_OVER before the falling edge
    // of the reference period before, and the loop pulls it back across that edge, under the
    // dither's +-2 VCO periods (+-364 ps at 22+1/64), so that phi0 slips and doubles against the
    // falling edges while the cold start runs. Each step keeps the divider's edges within one
    // of the reference's (half a period), inside lock_det's SLIP_MAX = 2 and its window count, so
    // that the lock watched in TRIM holds. Made at 1 ps after a falling edge, where neither the
    // model's reference nor its comparison has taken the next edge's time yet (in the
    // background; printed).
    localparam int  SLIP_STEPS = 16;
    localparam int  SLIP_FIRST = 100000;
    localparam int  SLIP_EVERY = 50000;
    localparam real SLIP_OVER  = 0.4e-9;
    real slip_step_s;
    task automatic slip_steps();
        slip_step_s = 0.5 / m.P_FREF + SLIP_OVER - m.P_LOCK;
        fork begin
            for (int i = 0; i < SLIP_STEPS; i++) begin
                while (!(dut.u_trim.run && !dut.u_trim.done && dut.u_trim.k >= 20'(SLIP_FIRST + i * SLIP_EVERY)))
                    @(negedge clk_ref);
                #1;
                m.step_s = m.step_s + slip_step_s;
                if (i == 0 || i == SLIP_STEPS - 1)
                    $display("  %s: the reference's phase stepped by %.1f ps at comparison %0d of the cold start (step %0d; %0d slips, %0d double edges so far)",
                             case_name, slip_step_s * 1e12, SLIP_FIRST + i * SLIP_EVERY, i + 1, sl_miss, sl_double);
            end
        end join_none
    endtask

    // the trim's result: within TRIM_TOL of exact, its cold start done, not at an end stop
    task automatic check_trim(input string what);
        real e;
        e = trim_err();
        $display("  %s: DAC gain x%.3f, decision point %s%.0f ps from the lock point: word %0d, gain error %s%.2f %%%s",
                 what, m.gain_err * m.P_DAC_GAIN, sgn((m.P_BB_OFF + m.dp_shift) * 1e12), (m.P_BB_OFF + m.dp_shift) * 1e12,
                 dut.gain, sgn(100 * e), 100 * e,
                 dut.dp_fail ? " (DP_FAIL)" : dut.trim_sat ? " (at an end stop)" : "");
        check_tagged("trim_tol",
                     $sformatf("%s: the trim within %.0f %% of exact cancellation (%s%.2f %%)", what, 100 * TRIM_TOL, sgn(100 * e), 100 * e),
                     e < TRIM_TOL && e > -TRIM_TOL,
                     $sformatf("gain error %s%.2f %% (word %0d)", sgn(100 * e), 100 * e, dut.gain),
                     $sformatf("+-%.0f %%", 100 * TRIM_TOL));
        check_tagged("trim_flags",
                     $sformatf("%s: the cold start done, not at an end stop, bb read at its threshold", what),
                     dut.trim_done && !dut.trim_sat && !dut.dp_fail,
                     $sformatf("TRIM_DONE %b, TRIM_SAT %b, DP_FAIL %b, word %0d (gain error %s%.2f %%)",
                               dut.trim_done, dut.trim_sat, dut.dp_fail, dut.gain, sgn(100 * e), 100 * e),
                     "TRIM_DONE 1, TRIM_SAT 0, DP_FAIL 0");
    endtask

    // mean frequency error (ppm) over n periods from now
    task automatic freq_ppm(input int n, output real ppm);
        real a;
        @(posedge clk_ref); a = m.theta;
        cycles(n);
        ppm = (m.theta - a) / (n / m.P_FREF) * 1.0e6;
    endtask

    // ------------------------------------------------------------------------- the channel's crossing
    // The clk_div side's channel (chan_cross's n_d, f_d) at every divider edge while cm_on, read
    // CAP_READ after the edge: after the capture registers' model has resolved every bit, a late
    // one included (benches/logic/cdc_capture.sv: a bit that changes up to T_H = 40 ps after the
    // edge may be taken then). cm_bad counts a word that is neither of the two whole channels cm_a
    // and cm_b ({N, F}: some bits of one, some of the other, N without its F), cm_changes its
    // changes; cm_near counts the divider edges within 100 ps of a reference edge (rising or
    // falling), cm_edges all of them, cm_refs the reference edges meanwhile. tr_last, tr_prev and
    // td_last, td_prev: the last two rising edges of the reference and of phi0 (async_chan's aim).
    localparam real CAP_READ = 50.0;
    bit   cm_on = 1'b0;
    logic [20:0] cm_a, cm_b, cm_prev;
    int   cm_bad = 0, cm_changes = 0, cm_near = 0, cm_edges = 0, cm_refs = 0;
    realtime t_ref_edge = 0, tr_last = 0, tr_prev = 0, td_last = -1.0e9, td_prev = -1.0e9;
    always @(clk_ref) begin
        t_ref_edge = $realtime;
        if (clk_ref === 1'b1) begin
            tr_prev = tr_last;
            tr_last = $realtime;
        end
        if (cm_on && clk_ref === 1'b1) cm_refs++;
    end
    always @(posedge clk_div) begin
        td_prev = td_last;
        td_last = $realtime;
        if (cm_on) begin
            cm_edges++;
            if ($realtime - t_ref_edge < 100.0) cm_near++;
            #(CAP_READ);
            if ({dut.n_d, dut.f_d} !== cm_a && {dut.n_d, dut.f_d} !== cm_b) begin
                cm_bad++;
                if (cm_bad <= 3) $display("  %s: the divider's channel %0d + %0d / 65536 at %0t: neither of the two, a torn word",
                                          case_name, dut.n_d, dut.f_d, $realtime);
            end
            if ({dut.n_d, dut.f_d} !== cm_prev) cm_changes++;
            cm_prev = {dut.n_d, dut.f_d};
        end
    end
    task automatic chan_watch(input int na, input int fa, input int nb_, input int fb);
        cm_a = {5'(na), 16'(fa)};
        cm_b = {5'(nb_), 16'(fb)};
        cm_prev = {dut.n_d, dut.f_d};
        cm_bad = 0; cm_changes = 0; cm_near = 0; cm_edges = 0; cm_refs = 0;
        cm_on = 1'b1;
    endtask

    // The crossings' capture registers (rtl/cdc_capture.sv, compiled here as its model,
    // benches/logic/cdc_capture.sv): captures, near captures (a draw made) and torn ones of each
    // since cdc_mark(). The multi-bit ones (0 to 5): the channel word, the trim's phase, the
    // residue, its phase, its correction and the divider count's Gray code; the single bits (6,
    // 7): the handshake's request and acknowledge.
    localparam int NCAP = 8;
    string cap_name [0:NCAP-1] = '{"u_chan.u_word", "u_phase_d", "u_res_q", "u_phi_q", "u_corr_q",
                                   "u_cnt.u_s1", "u_chan.u_r1", "u_chan.u_a1"};
    int cap_near0 [0:NCAP-1], cap_torn0 [0:NCAP-1], cap_cap0 [0:NCAP-1];
    function automatic int cap_near(input int i);
        case (i)
            0: return dut.u_chan.u_word.n_near;
            1: return dut.u_phase_d.n_near;
            2: return dut.u_res_q.n_near;
            3: return dut.u_phi_q.n_near;
            4: return dut.u_corr_q.n_near;
            5: return dut.u_cnt.u_s1.n_near;
            6: return dut.u_chan.u_r1.n_near;
            default: return dut.u_chan.u_a1.n_near;
        endcase
    endfunction
    function automatic int cap_torn(input int i);
        case (i)
            0: return dut.u_chan.u_word.n_torn;
            1: return dut.u_phase_d.n_torn;
            2: return dut.u_res_q.n_torn;
            3: return dut.u_phi_q.n_torn;
            4: return dut.u_corr_q.n_torn;
            5: return dut.u_cnt.u_s1.n_torn;
            6: return dut.u_chan.u_r1.n_torn;
            default: return dut.u_chan.u_a1.n_torn;
        endcase
    endfunction
    function automatic int cap_caps(input int i);
        case (i)
            0: return dut.u_chan.u_word.n_cap;
            1: return dut.u_phase_d.n_cap;
            2: return dut.u_res_q.n_cap;
            3: return dut.u_phi_q.n_cap;
            4: return dut.u_corr_q.n_cap;
            5: return dut.u_cnt.u_s1.n_cap;
            6: return dut.u_chan.u_r1.n_cap;
            default: return dut.u_chan.u_a1.n_cap;
        endcase
    endfunction
    task automatic cdc_mark();
        for (int i = 0; i < NCAP; i++) begin
            cap_near0[i] = cap_near(i); cap_torn0[i] = cap_torn(i); cap_cap0[i] = cap_caps(i);
        end
    endtask

    // the sequencer's restarts and states while mon_seq: restarts (regs' pulse), band searches
    // begun (entries into SEARCH), entries into TRIM, falls of locked
    bit mon_seq = 1'b0;
    int n_restart = 0, n_search = 0, n_trim = 0, n_lkfall = 0;
    logic [2:0] st_prev = 3'd0;
    logic lk_seq = 1'b0;
    always @(negedge clk_ref) begin
        if (mon_seq) begin
            if (dut.restart === 1'b1) n_restart++;
            if (dut.st == 3'd1 && st_prev != 3'd1) n_search++;
            if (dut.st == 3'd3 && st_prev != 3'd3) n_trim++;
            if (lk_seq === 1'b1 && locked !== 1'b1) n_lkfall++;
        end
        st_prev = dut.st;
        lk_seq = locked;
    end

    // wait for cal_failed (or max cycles); took: the cycles waited
    task automatic wait_failed(input int max_cyc, output int t);
        t = 0;
        while (t < max_cyc && cal_failed !== 1'b1) begin @(posedge clk_ref); t++; end
    endtask

    // wait for the sequencer's state s (or max cycles); t: the cycles waited
    task automatic wait_st(input logic [2:0] s_, input int max_cyc, output int t);
        t = 0;
        while (t < max_cyc && dut.st != s_) begin @(posedge clk_ref); t++; end
    endtask

    // The gain word that residue_mod takes, while mon_gain: at every falling edge (1 ps after it)
    // outside TRIM and LOCKED, with the trim's last result not good (not done, or at an end stop,
    // or DP_FAIL), deltatile_ctrl's gain must be GAIN's (gain_reg): a refused, saturated or
    // interrupted word of the trim drives nothing. gn_bad counts the edges where it does not,
    // gn_n those watched; gn_word, the last word seen that differs.
    bit mon_gain = 1'b0;
    int gn_bad = 0, gn_n = 0, gn_word = -1;
    always @(negedge clk_ref) begin
        if (mon_gain) begin
            #1;
            if (dut.st != 3'd3 && dut.st != 3'd5 && !(dut.trim_done && !dut.trim_sat && !dut.dp_fail)) begin
                gn_n++;
                if (dut.gain != dut.gain_reg) begin gn_bad++; gn_word = dut.gain; end
            end
        end
    end

    // A loss of lock in the trim's cold start: vctrl kicked by -0.2 V (as retry_cold), then at
    // most 5000 cycles for the sequencer to leave TRIM; t: the cycles it took.
    task automatic kick_out(output int t);
        m.kick_v = -0.2;
        m.kick_n = m.n_cmp + 10;
        t = 0;
        while (t < 5000 && dut.st == 3'd3) begin @(posedge clk_ref); t++; end
    endtask

    // tail_slip's late edges: once the trim's phase register has fallen to 0 after a restart
    // (its last step, 1 ps after the falling edge that took it), every phi0 edge of the model
    // reaches the logic TS_LATE later (a pulse of 200 ps: clk_div_l), from the next one on: in
    // lock phi0 comes some 1.4 ns after a falling edge of the reference, so the first late edge
    // lands past the next falling edge, a slip at the dither's last comparison (no edge is lost,
    // so that the accumulator and the model's divider keep the same count, and the model's
    // next edge, at least 3.27 ns on under the dither, still takes the ratio of the late one).
    // ts_stop (set by the case in band search, where band 0 runs the ring slower than the
    // channel) ends it after the next edge's late copy (ts_sel back to the model's phi0 while
    // both are low, before the edge after: a double edge, none lost). ts_last: the trim's phase
    // before it fell; ts_late: the edges made late.
    localparam real TS_LATE = 2900.0;
    bit ts_dly = 1'b0, ts_stop = 1'b0;
    int ts_late = 0, ts_last = 0;
    always @(posedge clk_div_m) begin
        if (ts_dly) begin
            clk_div_l <= #(TS_LATE) 1'b1;
            clk_div_l <= #(TS_LATE + 200.0) 1'b0;
            ts_late++;
            if (ts_stop) begin
                ts_dly = 1'b0;
                #(TS_LATE + 400.0);
                ts_sel = 1'b0;
                ts_stop = 1'b0;
            end
        end
    end
    task automatic tail_late();
        fork begin
            @(negedge clk_ref); #1;
            while (!(dut.u_trim.run === 1'b0 && dut.u_trim.phase == 18'sd0)) begin
                ts_last = dut.u_trim.phase;
                @(negedge clk_ref); #1;
            end
            ts_dly = 1'b1;
            ts_sel = 1'b1;
        end join_none
    endtask

    // tail_slip's watch, while ts_on: at every falling edge (2 ps after it) in SEARCH, frac_acc's
    // phase taken (phi, the phase that its last update added) and the crossing register
    // (phase_d, the one its next adds) must both be 0: no step of the dither is left to move a
    // divider cycle that band search counts. ts_reset: the cycles in RESET.
    // ts_slip: reference periods with no edge of the logic's phi0 while it is made late.
    bit ts_on = 1'b0;
    int ts_bad = 0, ts_search = 0, ts_reset = 0, ts_slip = 0, ts_edges = 0;
    always @(posedge clk_div) ts_edges++;
    always @(negedge clk_ref) begin
        if (ts_on && ts_sel && ts_edges == 0) ts_slip++;
        ts_edges = 0;
        if (ts_on) begin
            #2;
            if (dut.st == 3'd0) ts_reset++;
            if (dut.st == 3'd1) begin
                ts_search++;
                if (dut.phi != 18'sd0 || dut.phase_d != 18'sd0) ts_bad++;
            end
        end
    end

    // ------------------------------------------------------------------------- cases
    // lk_prev: locked at the last rising edge of the reference, kept by the loops that count
    // locked's falls (trim_hi, track_hop) themselves. The always block's locked_d (above) is not
    // read there: it and such a loop wake at the same edge, and which of them runs first is the
    // simulator's choice (Icarus's order changes from one wait to the next), so that locked_d
    // could already hold this edge's value and no fall would be counted. The same race puts the
    // result line's count of cycles (cyc) one apart between Icarus and Verilator: the last
    // edge's increment before or after the line.
    logic lk_prev;
    logic tr_ld = 1'bx, tr_lk = 1'bx;   // trim_slip: lock_det's and STATUS's lock at TRIM's entry
    bit ok;
    int took, nb, ones [0:15], umin, umax, sumq, n_fast, bad_ic, bad_st, fast_cyc, fast_ic, fw_hop;
    real ppm, e, e0, meanq0, meanq1;
    logic [15:0] d, d2;
    int fh;

    // async_chan's commits after the lock: AC_COMMITS of them, each written at the falling
    // reference edge from which ac_aim predicts a phi0 edge within AC_AIM_PS of the commit's
    // rising edge (at most AC_AIM_MAX falling edges waited). AC_MET_MIN must be met by a phi0
    // edge within the capture window: at each a plain register in place of the handshake takes a
    // mix with even odds (the two channels differ in two bits, 16 and 20 in N, 0 and 1024 in F),
    // so 20 met leave it untorn with odds of one in a million. AC_NEAR_MIN near captures on the
    // multi-bit crossings, over the whole case. The loop is not locked again after them: each
    // commit is a restart into band search, and after a dozen in a row the loop model (its
    // divider's phase carried over every comparison of band search) ran 100 to 280 ppm off the
    // channel when lock was declared (scratch runs of 11 to 61 commits before a lock, 2026-12-22
    // about 20:00 UTC), a limit of the model that the case does not test through.
    localparam int  AC_COMMITS  = 41;
    localparam int  AC_AIM_MAX  = 200;
    localparam real AC_AIM_PS   = 30.0;
    localparam int  AC_MET_MIN  = 20;
    localparam int  AC_NEAR_MIN = 100;
    int ac_commits, ac_met, ac_aimed, ac_late, ac_near;
    realtime ac_ts, ac_tb;
    logic [20:0] ac_last;

    // At a falling reference edge: the next rising edge (the commit's, if CHAN_F is written now)
    // one reference period after the last, and phi0's edges one period of its own apart (its
    // last two edges): 1 when one of them lies within AC_AIM_PS of the commit's edge. In band
    // search vctrl is held and the divider's ratio is N or N + 1, so phi0's period stands from
    // one edge to the next but for one VCO period where the ratio changes; ac_met counts what came.
    function automatic bit ac_aim();
        realtime ts, td, p;
        int kk;
        ts = tr_last + (tr_last - tr_prev);
        p = td_last - td_prev;
        if (td_prev < 0 || p <= 0) return 1'b0;
        kk = $rtoi((ts - td_last) / p + 0.5);
        if (kk < 1) return 1'b0;
        td = td_last + kk * p;
        return (td - ts < AC_AIM_PS) && (ts - td < AC_AIM_PS);
    endfunction

    task automatic common_end();
        check("locked and cal_failed never both 1", both_flags == 0);
        check("no output bit unknown after reset", unk_after_reset == 0);
        check($sformatf("no false lock (frequency error under %.0f ppm at every rise of locked)",
                        LOCK_PPM_MAX), false_locks == 0);
        check($sformatf("the loop model's divider: every mmd taking point and phi0 edge at its time (%0d, %0d missed)",
                        m.n_take_late, m.n_edge_late), m.n_take_late == 0 && m.n_edge_late == 0);
    endtask

    // ------------------------------------------------------------------------- band search's counts
    // While bs_on, band_search's count e (the divider's edges over BS_WIN reference cycles, less
    // BS_WIN) of each band at its window's end, the last search's; bs_report prints them against
    // the tuning curves' at the preset for the channel m.chan, BS_WIN (f_b(vpre) / fc - 1), and
    // checks each within BS_TOL (div_count counts to within one edge; the window's ends fall
    // between the divider's edges).
    localparam int BS_TOL = 2;
    bit bs_on = 1'b0;
    int bs_e [0:7];
    int bs_n = 0;
    always @(negedge clk_ref) begin
        if (bs_on && dut.u_bs.st == 2'd2 && dut.u_bs.cyc == 10'(dut.u_bs.BS_WIN - 1)) begin
            bs_e[dut.u_bs.band] = dut.u_bs.e;
            bs_n++;
        end
    end
    task automatic bs_start();
        for (int b = 0; b < 8; b++) bs_e[b] = 9999;
        bs_n = 0;
        bs_on = 1'b1;
    endtask
    task automatic bs_report(input string what);
        real ec;
        int bad;
        bad = 0;
        for (int b = 0; b < 8; b++) begin
            ec = dut.u_bs.BS_WIN * (m.fband(b, m.vpre) / (m.chan * m.P_FREF) - 1.0);
            $display("  %s: band search's count, band %0d: %s%0d (the curves at the preset %s%.1f)", what, b,
                     sgn(bs_e[b]), bs_e[b], sgn(ec), ec);
            if (bs_e[b] - ec > BS_TOL || ec - bs_e[b] > BS_TOL) bad++;
        end
        check($sformatf("%s: every band's count within %0d of the curves' (%0d off, %0d windows)", what, BS_TOL, bad, bs_n),
              bad == 0 && bs_n >= 8);
        bs_on = 1'b0;
    endtask

    // After a channel write with the trim's word kept (hop_in, track_hop): wait for locked (or
    // cal_failed, at most LOCK_WAIT cycles), counting the cycles the sequencer spends in TRIM
    // (state 3); printed ("after " and `after`); then the check, its text `fmt` with that count:
    // none, and TRIM_DONE 1.
    task automatic wait_no_cold(input string after, input string fmt);
        bad_st = 0;
        took = 0;
        while (took < LOCK_WAIT && locked !== 1'b1 && cal_failed !== 1'b1) begin
            @(posedge clk_ref); took++;
            if (dut.st == 3'd3) bad_st++;
        end
        $display("  %s: %0d cycles after %s: STATUS 0x%04x", case_name, took, after, dut.status);
        check($sformatf(fmt, bad_st), bad_st == 0 && dut.trim_done);
    endtask

    // band b's frequency error at the preset in band search's counts (BS_WIN = 256 windows of
    // the channel nn + fw / 65536), from the model's curves at the ring's present speed
    function automatic real band_e(input int b, input int nn, input int fw);
        band_e = 256.0 * m.fband(b, 0.5 * (m.P_VC_LO + m.P_VC_HI)) / ((nn + fw / 65536.0) * m.P_FREF) - 256.0;
    endfunction

    // The band: the model's band search's, or a band whose error at the preset lies within one
    // count of that one's (band search counts the divider's edges to within one edge,
    // rtl/band_search.sv, so two bands that close are a tie that the count's phase decides: at
    // 20+1/64 bands 5 and 6 stand at -31.63 and +31.47 counts, at 16 bands 4 and 5 at -25.80 and
    // +24.68, on model/params_tt.json). A tagged check (band_tie), so that a case whose channel
    // stands at such a tie can be listed (benches/logic.tcl).
    task automatic lock_and_check(input string what, input int nn, input int fw);
        real eb, ex;
        wait_lock(LOCK_WAIT, ok, took);
        check($sformatf("%s: locked (after %0d cycles), cal_failed 0", what, took), ok && cal_failed === 1'b0);
        eb = band_e(band, nn, fw);
        ex = band_e(xband(nn, fw), nn, fw);
        check_tagged("band_tie",
                     $sformatf("%s: band %0d is the model's band search's %0d, or within one count of its error (%.2f, %.2f counts)",
                               what, band, xband(nn, fw), eb, ex),
                     band == xband(nn, fw) || ((eb < 0 ? -eb : eb) <= (ex < 0 ? -ex : ex) + 1.0),
                     $sformatf("%s: band %0d at %.2f counts, the model's band %0d at %.2f", what, band, eb, xband(nn, fw), ex),
                     "the model's band, or within one count of its error");
        check($sformatf("%s: hold released", what), hold === 1'b0);
        freq_ppm(FREQ_N, ppm);
        $display("  %s: band %0d, icode %0d, gain word %0d, %0d cycles to lock, %.3f ppm over %0d periods",
                 case_name, band, icode, dut.gain, took, ppm, FREQ_N);
        check($sformatf("%s: frequency within 1 ppm of the channel in lock (%.3f)", what, ppm),
              ppm < 1.0 && ppm > -1.0);
        check($sformatf("%s: icode is the table's code of band %0d", what, band),
              icode == icode_tab[band]);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
        for (int b = 0; b < 8; b++) begin
            if (!$value$plusargs($sformatf("icode%0d=%%d", b), took))
                $fatal(1, "tb_logic: no +icode%0d (the runner reads rtl/icode_table.svh)", b);
            icode_tab[b] = took;
        end

        cid = -1;
        for (int i = 0; i < NCASES; i++) if (names[i] == case_name) cid = i;
        case (cid)
        0: begin   // cold
            start();
            skip_cold(1'b0);
            check("cold: hold = 1 from reset (band search)", hold === 1'b1);
            lock_and_check("cold", 16, 0);
            e = trim_err();
            $display("  cold: word %0d, gain error %s%.2f %%, DP_FAIL %b (an integer channel)", dut.gain, sgn(100 * e), 100 * e, dut.dp_fail);
            check("cold: the cold start done; DP_FAIL with GAIN (512) kept, or within 1 % of exact",
                  dut.trim_done && !dut.trim_sat &&
                  (dut.dp_fail ? dut.gain == 512 : (e < TRIM_TOL && e > -TRIM_TOL)));
        end
        1: begin   // hop_in
            start();
            preset_trim(16.0 + 3072 / 65536.0);
            set_chan(16, 3072);
            // the band of 16+3/64 is that of 16+1/8 (xband's third column)
            lock_and_check("16+3/64", 16, 3072);
            check_trim("hop_in at 16+3/64");
            nb = band;
            fw_hop = dut.gain;
            set_chan(16, 1024);
            cycles(4);
            check($sformatf("hop_in: the word kept at the write (%0d, %0d)", fw_hop, dut.gain), dut.gain == fw_hop);
            wait_no_cold("the hop", "hop_in: no cold start after the hop (%0d cycles in TRIM), TRIM_DONE stays 1");
            lock_and_check("hop to 16+1/64", 16, 1024);
            check("hop within the band: band kept", band == nb);
            check_trim("hop_in at 16+1/64");
        end
        2: begin   // hop_across
            start();
            preset_trim(16.0 + 1024 / 65536.0);
            set_chan(16, 1024);
            lock_and_check("16+1/64", 16, 1024);
            nb = band;
            fw_hop = dut.gain;
            set_chan(20, 1024);
            cycles(4);
            lock_and_check("hop to 20+1/64", 20, 1024);
            check_tagged("across", $sformatf("hop across bands: band %0d to %0d", nb, band), band != nb,
                         $sformatf("band %0d to %0d", nb, band), "another band after the hop");
            check($sformatf("hop across bands: the trim's word kept, no cold start (TRIM_DONE %b)", dut.trim_done),
                  dut.trim_done && !dut.dp_fail && !dut.trim_sat);
            check_trim("hop_across at 20+1/64");
        end
        3, 4, 5, 14: begin   // trim_hi, trim_lo, dp_lo, dp_hi
            if (cid == 3) m.gain_err = 1.2;
            if (cid == 5 || cid == 14) begin
                if (!$value$plusargs("dp_l0_ps=%f", dp_l0_ps))
                    $fatal(1, "tb_logic: case %s needs +dp_l0_ps=PS (the decision point less L0)", case_name);
                dp_off = dp_l0_ps * 1.0e-12 - m.P_BB_OFF;
                $display("  %s: the decision point %s%.1f ps from L0 (+dp_l0_ps)", case_name, sgn(dp_l0_ps), dp_l0_ps);
            end
            start();
            if (cid == 4) wr(8'h05, 16'd410);     // the cold start from a word 20 % low
            // at 16+1/64: below ORD2_N, the first-order dither, the word held in lock after it
            set_chan(16, 1024);
            lock_and_check(case_name, 16, 1024);
            e0 = (cid == 4 ? 410.0 / 512.0 : 1.0) * m.gain_err * m.P_DAC_GAIN - 1.0;
            $display("  %s: the gain error before the trim %s%.1f %%", case_name, sgn(100 * e0), 100 * e0);
            check_trim(case_name);
            if (cid == 4) begin
                // below ORD2_N the trim holds its word in lock with the dither off: W (the word
                // and its fraction bits) stands and no cycle is dithered
                d = dut.u_trim.W[15:0];
                fw_hop = dut.gain;
                sumq = 0;
                bad_ic = 0;
                for (int c = 0; c < HOLD_LO; c++) begin
                    @(posedge clk_ref);
                    if (dut.u_trim.W[15:0] != d || dut.gain != fw_hop) sumq++;
                    if (dut.u_trim.dith) bad_ic++;
                end
                $display("  trim_lo: locked %0d cycles at N = 16 (ORD2_N = %0d): W moved at %0d, dithered at %0d",
                         HOLD_LO, dut.u_trim.ORD2_N, sumq, bad_ic);
                check($sformatf("trim_lo: below ORD2_N the word held and the dither off in lock (W moved %0d, dithered %0d of %0d)",
                                sumq, bad_ic, HOLD_LO),
                      sumq == 0 && bad_ic == 0 && locked === 1'b1 && dut.trim_done);
            end
            if (cid == 3) begin
                // locked below ORD2_N: the word held, the dither off, lock_det's plain test
                mon_ld = 1'b1;
                d = dut.u_trim.W[15:0];
                fw_hop = dut.gain;
                sumq = 0;
                bad_ic = 0;
                lk_prev = locked;
                for (int c = 0; c < HOLD_N; c++) begin
                    @(posedge clk_ref);
                    if (locked !== 1'b1 && lk_prev === 1'b1) ld_falls++;
                    lk_prev = locked;
                    if (dut.u_trim.W[15:0] != d || dut.gain != fw_hop) sumq++;
                    if (dut.u_trim.dith) bad_ic++;
                end
                mon_ld = 1'b0;
                $display("  trim_hi: locked %0d cycles below ORD2_N (%0d windows: %0d tracked, %0d plain, %0d neither): %0d losses of lock, %0d noisy windows; W moved at %0d, dithered at %0d",
                         HOLD_N, ld_win, ld_trk, ld_plain, ld_other, ld_falls, ld_noisy, sumq, bad_ic);
                check($sformatf("trim_hi: no loss of lock in %0d cycles locked (%0d)", HOLD_N, ld_falls),
                      ld_falls == 0 && locked === 1'b1);
                check($sformatf("trim_hi: below ORD2_N the word held and the dither off (W moved %0d, dithered %0d)", sumq, bad_ic),
                      sumq == 0 && bad_ic == 0);
                check($sformatf("trim_hi: lock_det's plain test ran in most windows (%0d of %0d)", ld_plain, ld_win),
                      ld_plain > ld_win * 9 / 10);
                check_trim("trim_hi after the hold");
            end
        end
        6: begin   // lol
            start();
            wr(8'h00, 16'h0026);               // the trim off (what it does is not this case's)
            set_chan(16, 8192);
            lock_and_check("16+1/8", 16, 8192);
            m.kick_v = -0.2;
            m.kick_n = m.n_cmp + 10;
            took = 0;
            while (took < 5000 && locked === 1'b1) begin @(posedge clk_ref); took++; end
            check($sformatf("lol: lock lost after the kick (%0d cycles)", took), locked === 1'b0);
            $display("  lol: lock lost %0d cycles after the kick", took);
            wait_lock(LOCK_WAIT, ok, took);
            check($sformatf("lol: locked again (after %0d cycles), cal_failed 0", took),
                  ok && cal_failed === 1'b0);
            freq_ppm(FREQ_N, ppm);
            check($sformatf("lol: frequency within 1 ppm again (%.3f)", ppm), ppm < 1.0 && ppm > -1.0);
        end
        7: begin   // regs
            start();
            rd(8'h00, d); check($sformatf("CTRL reset 0x0027 (read 0x%04x)", d), d == 16'h0027);
            rd(8'h20, d); check($sformatf("FAST reset 0x%04x: CYCLES %0d, ICODE %0d (read 0x%04x)",
                                          {4'd0, 4'(dut.u_regs.FAST_ICODE_RST), 8'(dut.u_regs.FAST_CYCLES_RST)},
                                          dut.u_regs.FAST_CYCLES_RST, dut.u_regs.FAST_ICODE_RST, d),
                                d == {4'd0, 4'(dut.u_regs.FAST_ICODE_RST), 8'(dut.u_regs.FAST_CYCLES_RST)});
            rd(8'h01, d); check("CHAN_N reset 16", d == 16);
            rd(8'h02, d); check("CHAN_F reset 0", d == 0);
            rd(8'h03, d); check("BAND_OVR reset 0", d == 0);
            rd(8'h04, d); check("ICODE_OVR reset 7", d == 7);
            rd(8'h05, d); check("GAIN reset 512", d == 512);
            for (int b = 0; b < 8; b++) begin
                rd(8'h08 + b, d);
                check($sformatf("ICODE_B%0d reset = rtl/icode_table.svh's %0d (read %0d)", b,
                                icode_tab[b], d), d == icode_tab[b]);
            end
            for (int i = 0; i < 16; i++) begin
                rd(8'h10 + i, d);
                check($sformatf("LUT_%0d reset 0", i), d == 0);
            end
            rd(8'h06, d);
            check($sformatf("STATUS in band search: state 1, hold (read 0x%04x)", d),
                  d[10:8] == 3'd1 && d[1:0] == 2'b00);
            // writes and reads
            wr(8'h04, 16'hfff5); rd(8'h04, d); check("ICODE_OVR keeps 4 bits", d == 16'h0005);
            wr(8'h05, 16'h03ff); rd(8'h05, d); check("GAIN writes 10 bits", d == 16'h03ff);
            wr(8'h05, 16'hfe00); rd(8'h05, d); check("GAIN keeps 10 bits", d == 16'h0200);
            for (int b = 0; b < 8; b++) wr(8'h08 + b, 16'(15 - b));
            for (int b = 0; b < 8; b++) begin rd(8'h08 + b, d); check($sformatf("ICODE_B%0d read back", b), d == 15 - b); end
            for (int i = 0; i < 16; i++) wr(8'h10 + i, 16'(8'h81 + 8'(i)));
            for (int i = 0; i < 16; i++) begin rd(8'h10 + i, d); check($sformatf("LUT_%0d read back", i), d == 16'(8'h81 + 8'(i))); end
            wr(8'h06, 16'hffff); rd(8'h06, d); check("STATUS is read-only (not all ones)", d != 16'hffff);
            wr(8'h07, 16'h0000); rd(8'h07, d); check("TRIM_GAIN is read-only (still the gain)", d == {6'd0, dut.gain});
            wr(8'h20, 16'hf234); rd(8'h20, d); check("FAST keeps 12 bits", d == 16'h0234);
            wr(8'h21, 16'h1234); rd(8'h21, d); check("an unused address reads 0", d == 0);
            // the icode output follows the table of the band in use, and the override
            cycles(3);
            check($sformatf("icode = ICODE_B[band] as written (%0d, band %0d)", icode, band), icode == 15 - band);
            wr(8'h04, 16'd3); wr(8'h00, 16'h0017);
            cycles(3);
            check("ICODE_OVR_EN: icode = ICODE_OVR", icode == 3);
            rd(8'h00, d); check("CTRL read back 0x0017", d == 16'h0017);
            // the band override: band = BAND_OVR, hold released, no search
            wr(8'h03, 16'd5); wr(8'h00, 16'h001f);
            cycles(4);
            rd(8'h06, d);
            check($sformatf("BAND_OVR_EN: band 5, hold 0, state SETTLE (read 0x%04x)", d),
                  band == 5 && hold === 1'b0 && d[10:8] == 3'd2 && d[14:12] == 3'd5);
            wr(8'h01, 16'd18); rd(8'h01, d); check("CHAN_N read back", d == 18);
            wr(8'h02, 16'hbeef); rd(8'h02, d); check("CHAN_F read back", d == 16'hbeef);
        end
        8: begin   // reset_mid
            start();
            wr(8'h00, 16'h0026);               // the trim off before the reset (its cold start not this case's)
            set_chan(16, 8192);
            lock_and_check("16+1/8", 16, 8192);
            @(negedge clk_ref); #700;
            rst_n = 1'b0;
            #300;
            check("reset mid-run: no output bit unknown", unknowns() == 0);
            check("reset mid-run: ratio 16, k 0, band 0, hold 1, locked 0, cal_failed 0",
                  ratio == 16 && k == 0 && band == 0 && hold === 1'b1 && locked === 1'b0 &&
                  cal_failed === 1'b0);
            check("reset mid-run: icode is the table's code of band 0", icode == icode_tab[0]);
            cycles(3);
            @(negedge clk_ref); #300;
            m.chan = 16.0;
            rst_n = 1'b1;
            skip_cold(1'b0);
            rd(8'h02, d); check("reset mid-run: CHAN_F back to its reset value 0", d == 0);
            rd(8'h00, d); check($sformatf("reset mid-run: CTRL back to its reset value 0x0027 (0x%04x)", d), d == 16'h0027);
            lock_and_check("after the reset", 16, 0);
        end
        9: begin   // dem
            for (int i = 0; i < 16; i++) m.rel[i] = 1.0 + m.P_UNIT_SIGMA * $dist_normal(m.seed, 0, 1000000) / 1.0e6;
            start();
            wr(8'h00, 16'h0026);               // the trim off (what it does is not this case's)
            set_chan(16, 1024);
            lock_and_check("16+1/64, units drawn with the measured spread", 16, 1024);
            for (int i = 0; i < 16; i++) ones[i] = 0;
            for (int c = 0; c < 1024; c++) begin
                @(posedge clk_ref);
                for (int i = 0; i < 16; i++) ones[i] += k[i];
            end
            umin = ones[0]; umax = ones[0];
            for (int i = 0; i < 16; i++) begin if (ones[i] < umin) umin = ones[i]; if (ones[i] > umax) umax = ones[i]; end
            $display("  dem on: units used %0d to %0d times in 1024 cycles", umin, umax);
            check("dem on: every unit used equally often, within 1", umax - umin <= 1);
            wr(8'h00, 16'h0024);          // DEM_EN = 0 (trim and band override unchanged: no restart)
            cycles(2);
            for (int i = 0; i < 16; i++) ones[i] = 0;
            for (int c = 0; c < 1024; c++) begin
                @(posedge clk_ref);
                for (int i = 0; i < 16; i++) ones[i] += k[i];
                if (c == 0) ok = 1'b1;
                for (int i = 1; i < 16; i++) if (k[i] && !k[i-1]) ok = 1'b0;
            end
            $display("  dem off: unit 0 used %0d times, unit 15 %0d times", ones[0], ones[15]);
            check("dem off: k a plain thermometer, unit 0 used most, unit 15 least",
                  ok && ones[0] > ones[15] + 256);
            check("dem off: no restart, still locked", locked === 1'b1);
        end
        10: begin   // lut
            start();
            wr(8'h00, 16'h0026);               // the trim off (what it does is not this case's)
            set_chan(16, 8192);
            lock_and_check("16+1/8", 16, 8192);
            sumq = 0;
            for (int c = 0; c < 1024; c++) begin @(posedge clk_ref); sumq += $countones(k); end
            meanq0 = sumq / 1024.0;
            for (int i = 0; i < 16; i++) wr(8'h10 + i, 16'd64);
            cycles(4);
            sumq = 0;
            for (int c = 0; c < 1024; c++) begin @(posedge clk_ref); sumq += $countones(k); end
            meanq1 = sumq / 1024.0;
            $display("  lut: mean q %.4f, with +1/4 unit in every entry %.4f", meanq0, meanq1);
            check("lut: the mean of q rises by 1/4 unit (within 1/512)",
                  meanq1 - meanq0 > 0.25 - 1.0 / 512 && meanq1 - meanq0 < 0.25 + 1.0 / 512);
            wait_lock(8000, ok, took);
            check("lut: still locked", ok);
        end
        11, 12: begin  // noband, trimsat
            // noband with RETRY.MAX at its reset value (3): four band searches, then parked;
            // trimsat with RETRY.MAX = 1: two cold starts (each shortened once its word lies
            // SKIP2_SAT_OVER above TRIM_MAX), each saturating, then parked. In both the PARKED bit read after the
            // last retry, and trimsat's retry with GAIN driving the residue (mon_gain)
            if (cid == 11) m.vco_scale = 0.4;
            if (cid == 12) m.gain_err = 0.8;
            start();
            if (cid == 12) begin
                skip_cold_all(1'b1);
                wr(8'h22, 16'd1);
                mon_gain = 1'b1;
            end
            mon_seq = 1'b1;
            if (cid == 11) set_chan(24, 0); else set_chan(16, 1024);
            took = 0;
            while (took < LOCK_WAIT && cal_failed !== 1'b1) begin
                @(posedge clk_ref); took++;
                if (locked === 1'b1) break;
            end
            check($sformatf("%s: cal_failed raised (after %0d cycles)", case_name, took),
                  cal_failed === 1'b1);
            // the retries (FAIL_HOLD each, then the whole sequence again), then parked
            took = 0;
            while (took < 400000 && dut.parked !== 1'b1 && locked !== 1'b1) begin @(posedge clk_ref); took++; end
            cycles(4);
            rd(8'h22, d);
            $display("  %s: RETRY 0x%04x %0d cycles after the first failure; %0d band searches, %0d entries into TRIM",
                     case_name, d, took, n_search, n_trim);
            check($sformatf("%s: parked after the last retry: RETRY 0x%04x (PARKED 1, COUNT = MAX = %0d)", case_name, d, cid == 11 ? 3 : 1),
                  d[15] == 1'b1 && d[11:8] == ((cid == 11) ? 4'd3 : 4'd1) && d[3:0] == ((cid == 11) ? 4'd3 : 4'd1));
            if (cid == 11)
                check($sformatf("noband: four band searches (%0d)", n_search), n_search == 4);
            else
                check($sformatf("trimsat: two cold starts, one a retry (%0d entries into TRIM)", n_trim), n_trim == 2);
            check($sformatf("%s: never locked", case_name), lock_rises == 0 && locked === 1'b0);
            cycles(2000);
            rd(8'h06, d);
            $display("  %s: STATUS 0x%04x", case_name, d);
            check($sformatf("%s: parked: hold 1, cal_failed 1, locked 0, state FAIL", case_name),
                  hold === 1'b1 && cal_failed === 1'b1 && locked === 1'b0 && d[10:8] == 3'd6 &&
                  lock_rises == 0 && dut.parked === 1'b1);
            if (cid == 11)
                check("noband: STATUS says BAND_FAIL", d[2] == 1'b1 && d[3] == 1'b0);
            else begin
                mon_gain = 1'b0;
                check("trimsat: STATUS says TRIM_FAIL and TRIM_SAT", d[3] == 1'b1 && d[5] == 1'b1);
                check($sformatf("trimsat: the trim's word climbed past TRIM_MAX (%0d; the cold start shortened: %b)", dut.trim_gain, skipped),
                      dut.trim_gain > 10'(dut.u_trim.TRIM_MAX));
                $display("  trimsat: the gain word outside TRIM and LOCKED with no good result: %0d of %0d falling edges not GAIN's%s",
                         gn_bad, gn_n, gn_bad > 0 ? $sformatf(" (the last %0d)", gn_word) : "");
                check($sformatf("trimsat: the saturated word never drove the residue outside TRIM (GAIN at %0d of %0d edges, the trim's word %0d); the gain word GAIN in FAIL (%0d)",
                                gn_n - gn_bad, gn_n, dut.trim_gain, dut.gain),
                      gn_bad == 0 && gn_n > dut.u_seq.FAIL_HOLD && dut.gain == 512);
            end
            if (n_fail == 0 && cal_failed === 1'b1 && lock_rises == 0)
                $display("cal_refused %s", case_name);
        end
        13: begin   // step
            // compiled with BAND_RST = the step case's band, N_RST = 16, F_RST = 8192
            m.chan = 16.125;
            m.start_qt = m.S_QT;
            m.start_u  = m.S_U;
            m.step_s = m.S_STEP;
            m.step_n = m.S_SETTLE;
            start();
            check("step: band override is the model's band", band === m.S_BAND[2:0]);
            check("step: icode is the table's", icode == m.S_ICODE);
            fh = $fopen("step_sv.txt", "w");
            rec_step = 1'b1;
            while (m.n_cmp < m.S_SETTLE + m.S_PERIODS + 2) begin
                @(posedge clk_ref);
            end
            rec_step = 1'b0;
            $fclose(fh);
        end
        15: begin   // dp_out
            dp_off = -1000e-12;
            start();
            skip_cold(1'b0);
            set_chan(16, 1024);
            lock_and_check("the decision point 1 ns before the parameters'", 16, 1024);
            $display("  %s: decision point %s%.1f ps from the lock point: DP_FAIL %b, gain word %0d",
                     case_name, sgn((m.P_BB_OFF + m.dp_shift) * 1e12), (m.P_BB_OFF + m.dp_shift) * 1e12,
                     dut.dp_fail, dut.gain);
            check("the cold start says bb never toggled at its threshold (DP_FAIL)", dut.dp_fail === 1'b1);
            check("the gain word stays the register's (512)", dut.gain == 512);
            rd(8'h06, d);
            check("STATUS shows DP_FAIL and TRIM_DONE, no cal_failed", d[6] == 1'b1 && d[7] == 1'b1 && d[1] == 1'b0);
        end
        17: begin   // track_hop
            // at 22+x: N >= ORD2_N, where the trim tracks in lock (below it, it holds)
            m.gain_err = 1.1;
            start();
            preset_trim(22.0 + 1024 / 65536.0);
            set_chan(22, 1024);
            lock_and_check("22+1/64", 22, 1024);
            check_trim("track_hop at 22+1/64");
            fw_hop = dut.gain;
            m.chan = 22.0 + 3072 / 65536.0;
            wr(8'h02, 16'd3072);
            cycles(4);
            check($sformatf("track_hop: the word kept at the write (%0d, %0d)", fw_hop, dut.gain), dut.gain == fw_hop);
            wait_no_cold("the write", "track_hop: no cold start after the write (%0d cycles in TRIM), TRIM_DONE 1");
            lock_and_check("after the write, 22+3/64", 22, 3072);
            // the trim tracks on: its W (the word and its fraction bits) moves (counted over the
            // first 20000 comparisons); locked with the dither on: lock_det's false losses of lock
            sumq = 0;
            d = dut.u_trim.W[15:0];
            mon_ld = 1'b1;
            lk_prev = locked;
            for (int c = 0; c < HOLD_N; c++) begin
                @(posedge clk_ref);
                if (c < 20000 && dut.u_trim.W[15:0] != d) begin sumq++; d = dut.u_trim.W[15:0]; end
                if (locked !== 1'b1 && lk_prev === 1'b1) ld_falls++;
                lk_prev = locked;
            end
            mon_ld = 1'b0;
            $display("  track_hop: W moved at %0d of 20000 comparisons after the relock", sumq);
            check("track_hop: the trim still updates after the write", sumq > 100);
            $display("  track_hop: locked %0d cycles with the dither on (%0d windows: %0d tracked, %0d plain, %0d neither): %0d losses of lock, %0d noisy windows; max |dT| %0d",
                     HOLD_N, ld_win, ld_trk, ld_plain, ld_other, ld_falls, ld_noisy, ld_dt_max);
            $display("  track_hop: the count test of bb alone: |n1 - n1_prev| rms %.1f, max %0d, %0d windows over %0d, %0d losses of lock by it",
                     $sqrt(ld_dn_sum2 / (ld_win > 0 ? ld_win : 1)), ld_dn_max, ld_old_noisy,
                     dut.u_ld.BB_TOL_OUT, ld_old_loss);
            check($sformatf("track_hop: no loss of lock in %0d cycles locked with the dither on (%0d)", HOLD_N, ld_falls),
                  ld_falls == 0 && locked === 1'b1);
            check($sformatf("track_hop: the tracker's test ran in most windows (%0d of %0d)", ld_trk, ld_win),
                  ld_trk > ld_win * 9 / 10);
            check_trim("track_hop at 22+3/64");
        end
        18: begin  // trim_slip
            // at 22+1/64 (N >= ORD2_N), on the product's own path: band search, SETTLE, lock_det's
            // lock, TRIM entered by the sequencer itself, the cold start with lock watched; the
            // reference's phase stepped SLIP_STEPS times in it (slip_steps), so that phi0 slips and
            // doubles against the falling edges while the dither runs; lock_det keeps the lock
            // (no step moves the divider's edges by SLIP_MAX), and the cold start runs once
            m.gain_err = 1.2;
            m.step_n = 0;                      // the reference's phase steps from edge 0 on
            m.step_s = 0.0;
            start();
            mon_seq = 1'b1;
            mon_slip = 1'b1;
            slip_steps();
            fork begin
                wait (dut.st == 3'd3);
                tr_ld = dut.ld_locked;
                tr_lk = locked;
            end join_none
            set_chan(22, 1024);
            lock_and_check(case_name, 22, 1024);
            mon_slip = 1'b0;
            rd(8'h22, d);
            $display("  trim_slip: TRIM entered %0d times, with lock_det locked %b and STATUS.LOCKED %b; RETRY 0x%04x",
                     n_trim, tr_ld, tr_lk, d);
            check($sformatf("trim_slip: TRIM entered once, from lock_det's own lock (%0d, %b), STATUS.LOCKED 0 there; no cold start restarted, no retry (RETRY 0x%04x)", n_trim, tr_ld, d),
                  n_trim == 1 && tr_ld === 1'b1 && tr_lk === 1'b0 && d[13:12] == 2'd0 && d[11:8] == 4'd0);
            $display("  trim_slip: the cold start's first dithered comparison at t_ref - t_phi0 = %.1f ps (L0 %.1f ps)",
                     sl_te0 * 1e12, m.P_LOCK * 1e12);
            $display("  trim_slip: %0d slips and %0d double edges of phi0 in the cold start's %0d dithered comparisons",
                     sl_miss, sl_double, sl_cmp);
            $display("  trim_slip: comparisons paired wrongly (the residue's phase against the trim's own): %0d of %0d%s",
                     sl_wrong, sl_cmp, sl_wrong > 0 ? $sformatf(" (the first at comparison %0d)", sl_first) : "");
            $display("  trim_slip: comparisons off the accumulator's grid (residue less phase against F per phi0 edge): %0d of %0d%s",
                     sl_grid_bad, sl_grid_n, sl_grid_bad > 0 ? $sformatf(" (the first at comparison %0d)", sl_grid_first) : "");
            check($sformatf("trim_slip: the cold start slipped and doubled phi0 at least ten times each (%0d, %0d)", sl_miss, sl_double),
                  sl_miss >= 10 && sl_double >= 10);
            // the comparisons off the bench's phase, a near capture each: phi_q's (its own
            // comparison alone), phase_d's (the falling edges of the divider cycle in which
            // frac_acc hands its word back)
            sl_pq_off = 0; sl_pq_hit = 0; sl_pq_max = 0;
            for (int i = 1; i <= sl_pq_ids; i++) begin
                sl_pq_off += sl_off_pq[i];
                if (sl_off_pq[i] > 0) sl_pq_hit++;
                if (sl_off_pq[i] > sl_pq_max) sl_pq_max = sl_off_pq[i];
            end
            sl_pd_off = 0; sl_pd_hit = 0; sl_pd_max = 0; sl_pd_over = 0; sl_pd_fmax = 0;
            for (int i = 1; i <= sl_pd_ids; i++) begin
                sl_pd_off += sl_off_pd[i];
                if (sl_off_pd[i] > 0) sl_pd_hit++;
                if (sl_off_pd[i] > sl_pd_max) sl_pd_max = sl_off_pd[i];
                if (sl_off_pd[i] > sl_pd_falls[i]) sl_pd_over++;
                if (sl_off_pd[i] > 0 && sl_pd_falls[i] > sl_pd_fmax) sl_pd_fmax = sl_pd_falls[i];
            end
            $display("  trim_slip: %0d near captures of the phase words in the cold start (phase_d %0d, phi_q %0d since reset); %0d comparisons off the bench's phase: %0d at %0d near captures of phi_q (at most %0d a capture), %0d at %0d of phase_d (at most %0d a capture; their divider cycles reached at most %0d falling edges)",
                     sl_draws, sl_pd_ids, sl_pq_ids, sl_near_diff, sl_pq_off, sl_pq_hit, sl_pq_max,
                     sl_pd_off, sl_pd_hit, sl_pd_max, sl_pd_fmax);
            check($sformatf("trim_slip: every comparison of the cold start paired with the trim's own phase, but those of a near capture of phi_q or of the divider cycle that hands back a near capture of phase_d (%0d of %0d wrong, %0d near)",
                            sl_wrong, sl_cmp, sl_near_diff),
                  sl_wrong == 0 && sl_cmp >= 1000000 && sl_id_over == 0);
            check($sformatf("trim_slip: every comparison of the cold start on the accumulator's grid, but within %0d edges of a near capture (%0d of %0d off, %0d near)",
                            SL_HEAL, sl_grid_bad, sl_grid_n, sl_grid_near),
                  sl_grid_bad == 0 && sl_grid_n >= 1000000);
            check($sformatf("trim_slip: a torn phase word healed at the next edge: at most one comparison off a near capture of phi_q (%0d), none off a near capture of phase_d beyond the falling edges of the cycle that hands it back (%0d over)",
                            sl_pq_max, sl_pd_over), sl_pq_max <= 1 && sl_pd_over == 0 && sl_pq_off + sl_pd_off == sl_near_diff);
//              the 18 bits of the phase word), the cold start begun after band search and SETTLE
//              before the loop has pulled in, so that phi0 slips (a reference period with no phi0
//              edge) and doubles (two in one period) while the dither runs; the bench counts both
//              over the cold start (at least ten of each, else the case does not test what it
//              says) and, at every comparison of the cold start, the phase that the trim pairs
//              with the residue (its phi_s) against the trim's own phase for that comparison (the
//              phase that its register held at the phi0 edge whose crossing frac_acc added with
//              that residue, followed through the crossing, frac_acc and the falling-edge
//              registers by the bench itself): none may differ but where a near capture of
//              phi_q (its own comparison) or of phase_d (the falling edges of the divider cycle
//              that hands it back) reaches (the capture registers' model may take a phase word
//              torn there, which heals at the next edge: printed); then the word within 1 % of
//              exact (check_trim), and lock
            check_trim(case_name);
        end
        16: begin  // fast
            start();
            wr(8'h00, 16'h0026);               // the trim off (what it does is not this case's)
            set_chan(16, 8192);
            lock_and_check("16+1/8", 16, 8192);
            nb = band;
            rd(8'h20, d);
            fast_cyc = d[7:0];
            fast_ic = d[11:8];
            check($sformatf("fast: FAST reads its reset values (%0d cycles, icode %0d)", fast_cyc, fast_ic),
                  fast_cyc == dut.u_regs.FAST_CYCLES_RST && fast_ic == dut.u_regs.FAST_ICODE_RST && fast_cyc > 0);
            // the band override: a restart without a hop arms nothing
            wr(8'h03, 16'(nb)); wr(8'h00, 16'h002e);
            n_fast = 0;
            for (int c = 0; c < 400; c++) begin @(posedge clk_ref); if (fast === 1'b1) n_fast++; end
            check($sformatf("fast: a restart that is no hop leaves fast at 0 (%0d cycles at 1)", n_fast), n_fast == 0);
            wait_lock(LOCK_WAIT, ok, took);
            check("fast: locked again with the band overridden", ok);
            // the 5 % hop within the band: CHAN_F only. fast rises three falling edges after the
            // write's: the sequencer's RESET, its SETTLE (the release), then the output register.
            fw_hop = 61030;                    // 16.125 x 1.05 = 16 + 61030 / 65536 (to 4e-6)
            m.chan = 16 + fw_hop / 65536.0;
            wr(8'h02, 16'(fw_hop));
            took = 0;
            while (took < 8 && fast !== 1'b1) begin @(posedge clk_ref); took++; end
            check($sformatf("fast: fast rises %0d cycles after the hop's write (at most 4)", took),
                  fast === 1'b1 && took <= 4);
            n_fast = 0; bad_ic = 0; bad_st = 0;
            while (fast === 1'b1 && n_fast < 1000) begin
                if (icode !== fast_ic[3:0]) bad_ic++;
                // the read spans one more rising edge than the loop's own
                if (n_fast == 10) begin rd(8'h06, d); if (d[11] !== 1'b1) bad_st++; n_fast++; end
                @(posedge clk_ref);
                n_fast++;
            end
            $display("  fast: fast = 1 for %0d cycles after the hop, icode %0d while it lasts, then %0d", n_fast, fast_ic, icode);
            check($sformatf("fast: fast = 1 for exactly FAST.CYCLES = %0d cycles (%0d)", fast_cyc, n_fast), n_fast == fast_cyc);
            check("fast: icode = FAST.ICODE while fast = 1", bad_ic == 0);
            check("fast: STATUS.FAST reads 1 while fast = 1", bad_st == 0);
            cycles(2);
            check($sformatf("fast: icode back to the band's code %0d", icode_tab[band]), icode == icode_tab[band] && fast === 1'b0);
            rd(8'h06, d);
            check("fast: STATUS.FAST reads 0 after", d[11] == 1'b0);
            wait_lock(LOCK_WAIT, ok, took);
            check($sformatf("fast: locked at the new channel after the hop (%0d cycles), band kept", took), ok && band == nb);
            freq_ppm(FREQ_N, ppm);
            check($sformatf("fast: frequency within 1 ppm of the new channel (%.3f)", ppm), ppm < 1.0 && ppm > -1.0);
            // FAST_EN = 0 (trim and band override unchanged: no restart), then a hop back
            wr(8'h00, 16'h000e);
            m.chan = 16.125;
            wr(8'h02, 16'd8192);
            n_fast = 0; bad_ic = 0;
            for (int c = 0; c < 400; c++) begin
                @(posedge clk_ref);
                if (fast === 1'b1) n_fast++;
                if (icode !== icode_tab[band]) bad_ic++;
            end
            check($sformatf("fast: FAST_EN = 0: a hop leaves fast at 0 (%0d cycles at 1) and icode at the band's", n_fast),
                  n_fast == 0 && bad_ic == 0);
            wait_lock(LOCK_WAIT, ok, took);
            check("fast: FAST_EN = 0: locked at 16+1/8 again", ok);
        end
        19: begin  // async_chan
            // the product's start: band search from reset, the ring at the preset in band after
            // band, so that phi0 (clk_div) runs at its own frequency and its phase drifts through
            // every relation to the reference's edges; the channel written in band search, the
            // loop locked on it; then AC_COMMITS commits in turn of 16+0 and 20+1024, each aimed
            // at a phi0 edge (ac_aim), each a restart into band search
            start();
            chan_watch(16, 0, 20, 1024);
            cdc_mark();
            wr(8'h00, 16'h0026);               // the trim off (its cold start is not this case's)
            took = 0;
            while (dut.st != 3'd1 && took < 100) begin @(posedge clk_ref); took++; end
            cycles(700);
            check($sformatf("async_chan: in band search at the write (hold %b, state %0d, band %0d)", hold, dut.st, band),
                  hold === 1'b1 && dut.st == 3'd1);
            mon_seq = 1'b1;
            wr(8'h01, 16'd20);
            cycles(40);
            check($sformatf("async_chan: CHAN_N alone stages: no restart (%0d), the divider's channel 16 + 0 (%0d + %0d)",
                            n_restart, dut.n_d, dut.f_d), n_restart == 0 && dut.n_d == 16 && dut.f_d == 0);
            m.chan = 20 + 1024 / 65536.0;
            wr(8'h02, 16'd1024);
            cycles(40);
            $display("  async_chan: in band search, %0d divider edges against %0d reference edges (%.3f), %0d of them within 100 ps of a reference edge",
                     cm_edges, cm_refs, 1.0 * cm_edges / (cm_refs > 0 ? cm_refs : 1), cm_near);
            check($sformatf("async_chan: the commit restarted the sequence once (%0d)", n_restart), n_restart == 1);
            lock_and_check("20+1/64, committed in band search", 20, 1024);
            // the commits, aimed (no lock after them: see AC_COMMITS)
            n_restart = 0;
            ac_commits = 0; ac_met = 0; ac_aimed = 0; ac_late = 0;
            ac_last = {5'd20, 16'd1024};
            for (int i = 0; i < AC_COMMITS; i++) begin
                nb = (i % 2 == 0) ? 16 : 20;
                fw_hop = (i % 2 == 0) ? 0 : 1024;
                // the commit before taken: the handshake idle, the divider on that channel
                took = 0;
                while (dut.chan_busy && took < 200) begin @(posedge clk_ref); took++; end
                cycles(2);
                if ({dut.n_d, dut.f_d} !== ac_last) ac_late++;
                wr(8'h01, 16'(nb));
                m.chan = nb + fw_hop / 65536.0;
                took = 0;
                forever begin
                    @(negedge clk_ref);
                    if (ac_aim() || took >= AC_AIM_MAX) break;
                    took++;
                end
                if (took < AC_AIM_MAX) ac_aimed++;
                reg_we = 1'b1; reg_addr = 8'h02; reg_wdata = 16'(fw_hop);
                @(posedge clk_ref);
                ac_ts = $realtime;
                ac_tb = td_last;
                #(CAP_READ);
                // met: a phi0 edge within the capture window of the commit's edge (T_H before
                // it to T_SU after it, benches/logic/cdc_capture.sv)
                if (ac_ts - ac_tb <= dut.u_chan.u_word.T_H ||
                    (td_last >= ac_ts && td_last - ac_ts < dut.u_chan.u_word.T_SU)) ac_met++;
                @(negedge clk_ref);
                reg_we = 1'b0;
                ac_last = {5'(nb), 16'(fw_hop)};
                ac_commits++;
            end
            took = 0;
            while (dut.chan_busy && took < 200) begin @(posedge clk_ref); took++; end
            cycles(2);
            if ({dut.n_d, dut.f_d} !== ac_last) ac_late++;
            cm_on = 1'b0;
            $display("  async_chan: %0d divider edges watched against %0d reference edges (%.3f), %0d within 100 ps of a reference edge; %0d commits after the lock, %0d aimed at a phi0 edge, %0d met by one within the capture window (-%.0f to +%.0f ps of the commit's edge)",
                     cm_edges, cm_refs, 1.0 * cm_edges / (cm_refs > 0 ? cm_refs : 1), cm_near, ac_commits, ac_aimed, ac_met,
                     dut.u_chan.u_word.T_H, dut.u_chan.u_word.T_SU);
            ac_near = 0;
            for (int i = 0; i < NCAP; i++) begin
                $display("  async_chan: capture %s: %0d captures, %0d near (a draw made), %0d torn",
                         cap_name[i], cap_caps(i) - cap_cap0[i], cap_near(i) - cap_near0[i], cap_torn(i) - cap_torn0[i]);
                if (i < 6) ac_near += cap_near(i) - cap_near0[i];
            end
            $display("  async_chan: %0d near captures on the multi-bit crossings; the divider's channel changed %0d times, %0d words neither channel, %0d commits not in the divider before the next",
                     ac_near, cm_changes, cm_bad, ac_late);
            check($sformatf("async_chan: the divider's channel whole at every edge, never N without its F (%0d torn words), changed once a commit (%0d changes, %0d commits)",
                            cm_bad, cm_changes, ac_commits + 1),
                  cm_bad == 0 && cm_changes == ac_commits + 1);
            check($sformatf("async_chan: the channel word loaded only while it stands still (%0d near captures at u_chan.u_word, %0d torn)",
                            cap_near(0) - cap_near0[0], cap_torn(0) - cap_torn0[0]),
                  cap_near(0) == cap_near0[0] && cap_torn(0) == cap_torn0[0]);
            check($sformatf("async_chan: every commit in the divider before the next (%0d not) and one restart each (%0d restarts, %0d commits)",
                            ac_late, n_restart, ac_commits), ac_late == 0 && n_restart == ac_commits);
            check($sformatf("async_chan: the divider count's Gray code never torn (%0d torn of %0d near captures)",
                            cap_torn(5) - cap_torn0[5], cap_near(5) - cap_near0[5]), cap_torn(5) == cap_torn0[5]);
            check($sformatf("async_chan: at least %0d commits met by a phi0 edge within the capture window (%0d of %0d)",
                            AC_MET_MIN, ac_met, ac_commits), ac_met >= AC_MET_MIN);
            check($sformatf("async_chan: at least %0d near captures on the multi-bit crossings (%0d): phi0's phase drifted through the reference's edges",
                            AC_NEAR_MIN, ac_near), ac_near >= AC_NEAR_MIN);
        end
        20: begin  // retry_lock
            // bb forced to a pattern that no window finds quiet twice in a row: LOCKWAIT times
            // out; the pattern removed while parked, the retry locks
            start();
            wr(8'h00, 16'h0026);
            m.bb_flip = 384;
            set_chan(16, 8192);
            wait_failed(40000, took);
            rd(8'h06, d);
            check($sformatf("retry_lock: LOCKWAIT timed out: cal_failed, LOCK_FAIL, state FAIL (STATUS 0x%04x, after %0d cycles)", d, took),
                  cal_failed === 1'b1 && d[4] == 1'b1 && d[10:8] == 3'd6 && lock_rises == 0);
            rd(8'h22, d);
            check($sformatf("retry_lock: RETRY reads MAX 3, COUNT 0, not parked (0x%04x)", d), d == 16'h0003);
            m.bb_flip = 0;
            took = 0;
            while (took < 60000 && locked !== 1'b1) begin @(posedge clk_ref); took++; end
            rd(8'h22, d);
            check($sformatf("retry_lock: locked after a retry (%0d cycles), RETRY.COUNT 1 (0x%04x)", took, d),
                  locked === 1'b1 && d[11:8] == 4'd1 && d[15] == 1'b0 && took > dut.u_seq.FAIL_HOLD - 2000);
            rd(8'h06, d);
            check($sformatf("retry_lock: the retry cleared LOCK_FAIL and CAL_FAILED (STATUS 0x%04x)", d), d[4] == 1'b0 && d[1] == 1'b0);
            lock_and_check("16+1/8 after the retry", 16, 8192);
        end
        21: begin  // retry_cold
            // a kick during the trim's cold start: lock lost, the cold start begun again after a
            // new lock (its second run shortened)
            start();
            skip_cold(1'b0);
            mon_seq = 1'b1;
            set_chan(16, 1024);
            took = 0;
            while (took < 60000 && dut.st != 3'd3) begin @(posedge clk_ref); took++; end
            check($sformatf("retry_cold: TRIM entered from a plain lock (lock_det locked %b, STATUS.LOCKED %b, after %0d cycles)",
                            dut.ld_locked, locked, took), dut.st == 3'd3 && dut.ld_locked === 1'b1 && locked === 1'b0);
            took = 0;
            while (took < 200000 && dut.u_trim.k < 20'd4000) begin @(posedge clk_ref); took++; end
            check($sformatf("retry_cold: the cold start at comparison 4000 (%0d, after %0d cycles)", dut.u_trim.k, took),
                  dut.u_trim.k >= 20'd4000);
            m.kick_v = -0.2;
            m.kick_n = m.n_cmp + 10;
            took = 0;
            while (took < 5000 && dut.st == 3'd3) begin @(posedge clk_ref); took++; end
            rd(8'h22, d);
            check($sformatf("retry_cold: the kick ended the cold start (%0d cycles): LOCKWAIT, RETRY.COLD 1 (0x%04x)", took, d),
                  dut.st == 3'd4 && d[13:12] == 2'd1);
            took = 0;
            while (took < 60000 && dut.st != 3'd3) begin @(posedge clk_ref); took++; end
            cycles(4);
            check($sformatf("retry_cold: TRIM again after a new lock: a new cold start from GAIN (word %0d, comparison %0d)", dut.gain, dut.u_trim.k),
                  dut.st == 3'd3 && dut.gain == 512 && dut.u_trim.k < 20'd100 && !dut.trim_done);
            lock_and_check("16+1/64 after the cold start begun again", 16, 1024);
            rd(8'h22, d);
            check($sformatf("retry_cold: the cold start done, no end stop, no retry, RETRY.COLD 1 (0x%04x, TRIM_DONE %b)", d, dut.trim_done),
                  dut.trim_done && !dut.trim_sat && d[11:8] == 4'd0 && d[13:12] == 2'd1 && n_trim == 2);
        end
        22: begin  // retry_fail
            // the ring at 0.4 of its speed: no band reaches 20+1/64, FAIL; the ring's speed back
            // while parked: the retry's band search finds the band, and the loop locks
            m.vco_scale = 0.4;
            start();
            wr(8'h00, 16'h0026);
            set_chan(20, 1024);
            wait_failed(40000, took);
            rd(8'h06, d);
            check($sformatf("retry_fail: band search failed: cal_failed, BAND_FAIL, state FAIL (STATUS 0x%04x)", d),
                  cal_failed === 1'b1 && d[2] == 1'b1 && d[10:8] == 3'd6);
            cycles(2000);
            rd(8'h22, d);
            check($sformatf("retry_fail: in FAIL before the retry: hold 1, RETRY.COUNT 0, not parked (0x%04x)", d),
                  hold === 1'b1 && d[11:8] == 4'd0 && d[15] == 1'b0 && dut.st == 3'd6);
            m.vco_scale = 1.0;
            took = 0;
            while (took < 60000 && locked !== 1'b1) begin @(posedge clk_ref); took++; end
            rd(8'h22, d);
            check($sformatf("retry_fail: locked after a retry (%0d cycles), RETRY.COUNT 1 (0x%04x)", took, d),
                  locked === 1'b1 && d[11:8] == 4'd1 && d[15] == 1'b0);
            lock_and_check("20+1/64 after the retry", 20, 1024);
        end
        23: begin  // park
            // no band reaches, every time: RETRY.MAX (3) retries, then parked for good; a
            // restart (CTRL.RESTART) is the way back
            m.vco_scale = 0.4;
            start();
            wr(8'h00, 16'h0026);
            cycles(10);                        // the search of that restart begun
            mon_seq = 1'b1;
            n_search = 0;
            set_chan(24, 0);
            took = 0;
            while (took < 150000 && dut.parked !== 1'b1) begin @(posedge clk_ref); took++; end
            rd(8'h22, d);
            check($sformatf("park: parked after RETRY.MAX retries (%0d cycles): RETRY 0x%04x (PARKED 1, COUNT 3, MAX 3)", took, d),
                  d == 16'h8303);
            check($sformatf("park: four band searches (%0d)", n_search), n_search == 4);
            cycles(20000);
            rd(8'h06, d);
            $display("  park: STATUS 0x%04x", d);
            check($sformatf("park: still parked 20000 cycles on: hold 1, cal_failed 1, locked 0, state FAIL, BAND_FAIL, no new search (%0d)", n_search),
                  hold === 1'b1 && cal_failed === 1'b1 && locked === 1'b0 && d[10:8] == 3'd6 && d[2] == 1'b1 &&
                  d[1] == 1'b1 && n_search == 4 && lock_rises == 0);
            if (n_fail == 0 && cal_failed === 1'b1 && lock_rises == 0)
                $display("cal_refused %s", case_name);
            wr(8'h00, 16'h8026);               // RESTART (the trim kept off)
            cycles(4);
            rd(8'h22, d);
            check($sformatf("park: a restart ends the park: RETRY 0x%04x (COUNT 0, not parked), state %0d (SEARCH)", d, dut.st),
                  d == 16'h0003 && dut.st == 3'd1);
        end
        24: begin  // refuse
            // N = 13 by band search (band 3, the model's): every band's count against the curves'
            // (a loop model whose phi0 missed edges read band 7 there as exact and chose it: the
            // failure note "Band search in the logic bench picks band 7 at N = 13")
            start();
            wr(8'h00, 16'h0026);               // the trim off
            bs_start();
            set_chan(13, 8192);
            cycles(4);                         // the restart reaches locked
            lock_and_check("13+1/8 (accepted)", 13, 8192);
            bs_report("refuse at 13+1/8");
            rd(8'h06, d);
            check($sformatf("refuse: 13 accepted: CHAN_REFUSED 0 (STATUS 0x%04x)", d), d[15] == 1'b0);
            for (int j = 0; j < 2; j++) begin
                nb = (j == 0) ? 11 : 25;
                mon_seq = 1'b1;
                n_restart = 0; n_lkfall = 0;
                wr(8'h01, 16'(nb));
                wr(8'h02, 16'd1024);
                cycles(8);
                rd(8'h06, d);
                check($sformatf("refuse: N = %0d refused: CHAN_REFUSED set, still LOCKED (STATUS 0x%04x)", nb, d),
                      d[15] == 1'b1 && d[10:8] == 3'd5 && d[0] == 1'b1);
                rd(8'h23, d); e = d;
                rd(8'h02, d);
                check($sformatf("refuse: N = %0d: the running channel kept (CHAN_RUN %0d, CHAN_F %0d, the divider's %0d + %0d)", nb, $rtoi(e), d, dut.n_d, dut.f_d),
                      $rtoi(e) == 13 && d == 8192 && dut.n_d == 13 && dut.f_d == 8192);
                rd(8'h01, d);
                check($sformatf("refuse: N = %0d: CHAN_N reads the staged %0d", nb, d), d == nb);
                freq_ppm(FREQ_N, ppm);
                check($sformatf("refuse: N = %0d: no restart (%0d), no loss of lock (%0d), still on 13+1/8 (%.3f ppm)", nb, n_restart, n_lkfall, ppm),
                      n_restart == 0 && n_lkfall == 0 && locked === 1'b1 && ppm < 1.0 && ppm > -1.0);
            end
            // the ends of the range, 12 and 24, taken: each a restart, CHAN_RUN and the divider
            // on the new N (the first also clears the refusal of 25)
            for (int j = 0; j < 2; j++) begin
                nb = (j == 0) ? 12 : 24;
                n_restart = 0;
                set_chan(nb, 8192);
                cycles(12);                    // the crossing: three phi0 edges
                rd(8'h06, d);
                rd(8'h23, d2);
                check($sformatf("refuse: N = %0d taken: CHAN_REFUSED 0 (STATUS 0x%04x), CHAN_RUN %0d, the divider's %0d + %0d, one restart (%0d)",
                                nb, d, d2, dut.n_d, dut.f_d, n_restart),
                      d[15] == 1'b0 && d2 == nb && dut.n_d == nb && dut.f_d == 8192 && n_restart == 1);
            end
            mon_seq = 1'b0;
            bs_start();
            set_chan(13, 1024);
            cycles(4);
            rd(8'h06, d);
            check($sformatf("refuse: a commit taken leaves CHAN_REFUSED 0 (STATUS 0x%04x)", d), d[15] == 1'b0);
            lock_and_check("13+1/64 after the refusals", 13, 1024);
            bs_report("refuse at 13+1/64");
        end
        25: begin  // chan_pair
            start();
            wr(8'h00, 16'h0026);
            set_chan(16, 8192);
            lock_and_check("16+1/8", 16, 8192);
            chan_watch(16, 8192, 20, 1024);
            mon_seq = 1'b1;
            n_restart = 0; n_lkfall = 0;
            wr(8'h01, 16'd20);
            cycles(200);
            check($sformatf("chan_pair: N staged alone: no restart (%0d), still locked (%0d falls), the divider on 16 + 8192 (%0d + %0d)",
                            n_restart, n_lkfall, dut.n_d, dut.f_d),
                  n_restart == 0 && n_lkfall == 0 && locked === 1'b1 && dut.n_d == 16 && dut.f_d == 8192);
            m.chan = 20 + 1024 / 65536.0;
            wr(8'h02, 16'd1024);
            cycles(4);
            lock_and_check("20+1/64, N and F committed together", 20, 1024);
            cm_on = 1'b0;
            $display("  chan_pair: %0d divider edges watched; the divider's channel changed %0d times, %0d words neither channel",
                     cm_edges, cm_changes, cm_bad);
            check($sformatf("chan_pair: the divider never ran on the new N with the old F, nor the old N with the new F (%0d), one change (%0d), one restart (%0d)",
                            cm_bad, cm_changes, n_restart), cm_bad == 0 && cm_changes == 1 && n_restart == 1);
        end
        26: begin  // cold_max
            // COLD_MAX + 1 losses of lock in the trim's cold start: the first COLD_MAX back to
            // LOCKWAIT and TRIM again on a new lock, each a new cold start from GAIN; the last
            // TRIM_FAIL, and the interrupted word cleared (GAIN drives the residue in FAIL)
            m.gain_err = 1.2;
            start();
            mon_seq = 1'b1;
            mon_gain = 1'b1;
            set_chan(16, 1024);
            for (int j = 0; j <= dut.u_seq.COLD_MAX; j++) begin
                wait_st(3'd3, 60000, took);
                cycles(4);
                check($sformatf("cold_max: TRIM entered (%0d), a new cold start from GAIN (word %0d, comparison %0d, TRIM_DONE %b)",
                                j + 1, dut.gain, dut.u_trim.k, dut.trim_done),
                      dut.st == 3'd3 && dut.gain == 512 && dut.u_trim.k < 20'd100 && !dut.trim_done);
                while (took < 200000 && dut.u_trim.k < 20'd4000) begin @(posedge clk_ref); took++; end
                fw_hop = dut.gain;
                kick_out(took);
                rd(8'h22, d);
                $display("  cold_max: loss %0d of lock at comparison 4000 of the cold start (the word then %0d): out of TRIM after %0d cycles, state %0d, RETRY 0x%04x",
                         j + 1, fw_hop, took, dut.st, d);
                if (j < dut.u_seq.COLD_MAX)
                    check($sformatf("cold_max: loss %0d: LOCKWAIT, RETRY.COLD %0d (0x%04x)", j + 1, j + 1, d),
                          dut.st == 3'd4 && d[13:12] == 2'(j + 1));
                else begin
                    rd(8'h06, d);
                    check($sformatf("cold_max: loss %0d (COLD_MAX + 1): FAIL, TRIM_FAIL alone, cal_failed (STATUS 0x%04x)", j + 1, d),
                          dut.st == 3'd6 && d[3] == 1'b1 && d[2] == 1'b0 && d[4] == 1'b0 && d[5] == 1'b0 && cal_failed === 1'b1);
                    rd(8'h22, d);
                    check($sformatf("cold_max: RETRY.COLD %0d (COLD_MAX), COUNT 0, not parked (0x%04x)", dut.u_seq.COLD_MAX, d),
                          d[13:12] == 2'(dut.u_seq.COLD_MAX) && d[11:8] == 4'd0 && d[15] == 1'b0);
                    check($sformatf("cold_max: the interrupted word (%0d, not GAIN) cleared: TRIM_DONE 0, the gain word GAIN (%0d)", fw_hop, dut.gain),
                          fw_hop != 512 && !dut.trim_done && dut.gain == 512);
                end
            end
            // the retry: the whole sequence, a cold start owed
            wait_st(3'd1, dut.u_seq.FAIL_HOLD + 1000, took);
            wait_st(3'd3, 60000, took);
            cycles(4);
            rd(8'h22, d);
            check($sformatf("cold_max: the retry takes a cold start from GAIN (TRIM entered %0d times, word %0d, comparison %0d; RETRY 0x%04x)",
                            n_trim, dut.gain, dut.u_trim.k, d),
                  dut.st == 3'd3 && n_trim == dut.u_seq.COLD_MAX + 2 && dut.gain == 512 && dut.u_trim.k < 20'd100 &&
                  d[11:8] == 4'd1 && d[13:12] == 2'd0);
            mon_gain = 1'b0;
            $display("  cold_max: the gain word outside TRIM and LOCKED: %0d of %0d falling edges not GAIN's", gn_bad, gn_n);
            check($sformatf("cold_max: GAIN drove the residue outside TRIM (%0d of %0d edges not)", gn_bad, gn_n),
                  gn_bad == 0 && gn_n > dut.u_seq.FAIL_HOLD);
        end
        27: begin  // conf_refuse
            // COLD_MAX losses of lock in the cold start, then a cold start that ends (shortened)
            // and a loss of lock in its CONFIRM cycles, at COLD_MAX: FAIL, the word refused
            // (TRIM_DONE 0, GAIN on the residue), and the retry takes a cold start
            m.gain_err = 1.2;
            start();
            mon_seq = 1'b1;
            mon_gain = 1'b1;
            set_chan(16, 1024);
            for (int j = 0; j < dut.u_seq.COLD_MAX; j++) begin
                wait_st(3'd3, 60000, took);
                while (took < 200000 && dut.u_trim.k < 20'd4000) begin @(posedge clk_ref); took++; end
                kick_out(took);
                check($sformatf("conf_refuse: loss %0d in the cold start: LOCKWAIT (state %0d)", j + 1, dut.st), dut.st == 3'd4);
            end
            skip_cold_all(1'b0);
            wait_st(3'd3, 60000, took);
            took = 0;
            while (took < 200000 && dut.u_seq.conf !== 1'b1) begin @(posedge clk_ref); took++; end
            cycles(100);
            fw_hop = dut.gain;
            rd(8'h22, d);
            check($sformatf("conf_refuse: the cold start ended, in CONFIRM at RETRY.COLD %0d (0x%04x), the word %0d (not GAIN), TRIM_DONE %b",
                            dut.u_seq.COLD_MAX, d, fw_hop, dut.trim_done),
                  dut.st == 3'd3 && dut.u_seq.conf === 1'b1 && d[13:12] == 2'(dut.u_seq.COLD_MAX) &&
                  fw_hop != 512 && dut.trim_done && !dut.trim_sat);
            kick_out(took);
            cycles(4);
            rd(8'h06, d);
            $display("  conf_refuse: the loss in CONFIRM: out of TRIM after %0d cycles, STATUS 0x%04x, the gain word %0d",
                     took, d, dut.gain);
            check($sformatf("conf_refuse: the loss in CONFIRM at COLD_MAX: FAIL, TRIM_FAIL (STATUS 0x%04x)", d),
                  dut.st == 3'd6 && d[3] == 1'b1 && cal_failed === 1'b1);
            check($sformatf("conf_refuse: the word refused: TRIM_DONE 0 (%b), the gain word back to GAIN (%0d)", dut.trim_done, dut.gain),
                  !dut.trim_done && d[7] == 1'b0 && dut.gain == 512);
            wait_st(3'd1, dut.u_seq.FAIL_HOLD + 1000, took);
            n_trim = 0;
            wait_st(3'd3, 60000, took);
            cycles(4);
            rd(8'h22, d);
            check($sformatf("conf_refuse: the retry takes a cold start from GAIN (TRIM entered %0d, word %0d, comparison %0d, RETRY 0x%04x)",
                            n_trim, dut.gain, dut.u_trim.k, d),
                  dut.st == 3'd3 && n_trim == 1 && dut.gain == 512 && dut.u_trim.k < 20'd100 && !dut.trim_done &&
                  d[11:8] == 4'd1);
            mon_gain = 1'b0;
            check($sformatf("conf_refuse: GAIN drove the residue outside TRIM (%0d of %0d edges not)", gn_bad, gn_n),
                  gn_bad == 0 && gn_n > dut.u_seq.FAIL_HOLD);
        end
        28: begin  // conf_restart
            // a restart (CTRL.RESTART) in the CONFIRM cycles after a cold start that ended well:
            // the word refused, GAIN on the residue, a cold start in the sequence that follows
            m.gain_err = 1.2;
            start();
            skip_cold_all(1'b0);
            mon_seq = 1'b1;
            mon_gain = 1'b1;
            set_chan(16, 1024);
            took = 0;
            while (took < 200000 && dut.u_seq.conf !== 1'b1) begin @(posedge clk_ref); took++; end
            cycles(100);
            fw_hop = dut.gain;
            check($sformatf("conf_restart: in CONFIRM, the cold start done (TRIM_DONE %b), the word %0d (not GAIN)", dut.trim_done, fw_hop),
                  dut.st == 3'd3 && dut.u_seq.conf === 1'b1 && dut.trim_done && !dut.trim_sat && !dut.dp_fail && fw_hop != 512);
            wr(8'h00, 16'h8027);               // RESTART, CTRL as at reset
            cycles(4);
            check($sformatf("conf_restart: the restart refused the word: TRIM_DONE 0 (%b), the gain word GAIN (%0d), state %0d",
                            dut.trim_done, dut.gain, dut.st),
                  !dut.trim_done && dut.gain == 512 && dut.st != 3'd3);
            wait_st(3'd3, 60000, took);
            cycles(4);
            check($sformatf("conf_restart: the next sequence takes a cold start from GAIN (TRIM entered %0d times, word %0d, comparison %0d)",
                            n_trim, dut.gain, dut.u_trim.k),
                  dut.st == 3'd3 && n_trim == 2 && dut.gain == 512 && dut.u_trim.k < 20'd100);
            mon_gain = 1'b0;
            check($sformatf("conf_restart: GAIN drove the residue outside TRIM (%0d of %0d edges not)", gn_bad, gn_n),
                  gn_bad == 0 && gn_n > 1000);
        end
        29: begin  // retry_raise
            // parked after RETRY.MAX = 1 retry (no band reaches 20+1/64, as in retry_fail); the
            // ring's speed back and RETRY.MAX raised to 3 while parked: a retry follows (no
            // restart), which locks
            m.vco_scale = 0.4;
            start();
            wr(8'h00, 16'h0026);
            wr(8'h22, 16'd1);
            cycles(10);
            mon_seq = 1'b1;
            n_search = 0;
            set_chan(20, 1024);
            took = 0;
            while (took < 100000 && dut.parked !== 1'b1) begin @(posedge clk_ref); took++; end
            cycles(dut.u_seq.FAIL_HOLD + 2000);
            rd(8'h22, d);
            check($sformatf("retry_raise: parked after RETRY.MAX = 1 retry, still parked FAIL_HOLD later: RETRY 0x%04x (0x8101), %0d band searches",
                            d, n_search), d == 16'h8101 && n_search == 2 && dut.st == 3'd6);
            // the ring's speed back four cycles before the write that starts the retry's band
            // search (a speed change while the loop model waits for a falling edge, which it
            // takes there: loop_model.sv's vco_use; on the model before that, such a change left
            // the divider's planned edge stale and the loop ran away: vctrl past 0.9 V, LOCKWAIT
            // timed out)
            n_restart = 0;
            m.vco_scale = 1.0;
            cycles(4);
            wr(8'h22, 16'd3);
            cycles(4);
            rd(8'h22, d);
            check($sformatf("retry_raise: RETRY.MAX raised to 3: a retry at once, no restart (%0d): RETRY 0x%04x (COUNT 2, MAX 3, not parked), state %0d",
                            n_restart, d, dut.st),
                  n_restart == 0 && d == 16'h0203 && dut.st != 3'd6);
            lock_and_check("20+1/64 after RETRY.MAX was raised", 20, 1024);
            check($sformatf("retry_raise: three band searches (%0d)", n_search), n_search == 3);
        end
        30: begin  // retry_zero
            // RETRY.MAX = 0: parked at the first failure, no retry after FAIL_HOLD
            m.vco_scale = 0.4;
            start();
            wr(8'h00, 16'h0026);
            wr(8'h22, 16'd0);
            cycles(10);
            mon_seq = 1'b1;
            n_search = 0;
            set_chan(24, 0);
            wait_failed(40000, took);
            cycles(4);
            rd(8'h22, d);
            check($sformatf("retry_zero: parked at the first failure (%0d cycles): RETRY 0x%04x (PARKED 1, COUNT 0, MAX 0)", took, d),
                  cal_failed === 1'b1 && d == 16'h8000);
            cycles(dut.u_seq.FAIL_HOLD + 2000);
            rd(8'h06, d);
            check($sformatf("retry_zero: no retry FAIL_HOLD later: one band search (%0d), state FAIL, BAND_FAIL, hold 1 (STATUS 0x%04x)", n_search, d),
                  n_search == 1 && d[10:8] == 3'd6 && d[2] == 1'b1 && hold === 1'b1 && dut.parked === 1'b1 && lock_rises == 0);
            if (n_fail == 0 && cal_failed === 1'b1 && lock_rises == 0)
                $display("cal_refused %s", case_name);
        end
        31: begin  // flap
            // lock lost and found again by lock_det, bb forced noisy (the model's bb_flip) for
            // as long as it takes to lose the lock: RETRY.LOSS counts the losses; LOCK_HOLD
            // cycles locked clear it; RETRY.MAX losses closer together go back to LOCKWAIT, the
            // next is LOCK_FAIL, parked; a restart ends it; with RETRY.MAX = 0 the first loss parks
            start();
            wr(8'h00, 16'h0026);               // the trim off
            set_chan(16, 8192);
            lock_and_check("16+1/8", 16, 8192);
            mon_seq = 1'b1;
            for (int j = 0; j <= 4; j++) begin
                // j = 0: one loss, then LOCK_HOLD cycles locked; 1 .. 4: losses close together
                m.bb_flip = 384;
                took = 0;
                while (took < 5000 && locked === 1'b1) begin @(posedge clk_ref); took++; end
                m.bb_flip = 0;
                cycles(4);
                rd(8'h22, d);
                $display("  flap: loss %0d of lock %0d cycles after bb was forced: state %0d, RETRY 0x%04x", j + 1, took, dut.st, d);
                if (j < 4) begin
                    check($sformatf("flap: loss %0d: LOCKWAIT, RETRY.LOSS %0d (0x%04x)", j + 1, (j == 0) ? 1 : j, d),
                          locked === 1'b0 && dut.st == 3'd4 && d[7:4] == 4'((j == 0) ? 1 : j) && d[15] == 1'b0);
                    wait_lock(20000, ok, took);
                    check($sformatf("flap: locked again after loss %0d (%0d cycles)", j + 1, took), ok);
                    if (j == 0) begin
                        cycles(dut.u_seq.LOCK_HOLD + 100);
                        rd(8'h22, d);
                        check($sformatf("flap: LOCK_HOLD cycles locked clear RETRY.LOSS (0x%04x)", d), d[7:4] == 4'd0 && locked === 1'b1);
                    end
                end else begin
                    rd(8'h06, d);
                    check($sformatf("flap: loss %0d, the fourth close together: LOCK_FAIL, parked (STATUS 0x%04x)", j + 1, d),
                          d[10:8] == 3'd6 && d[4] == 1'b1 && d[1] == 1'b1 && cal_failed === 1'b1);
                    rd(8'h22, d);
                    check($sformatf("flap: RETRY 0x%04x (PARKED 1, LOSS 3, COUNT 0, MAX 3)", d), d == 16'h8033);
                end
            end
            n_search = 0;
            cycles(dut.u_seq.FAIL_HOLD + 2000);
            rd(8'h22, d);
            check($sformatf("flap: still parked FAIL_HOLD later, no retry: RETRY 0x%04x, state %0d, %0d band searches, locked %b",
                            d, dut.st, n_search, locked), d == 16'h8033 && dut.st == 3'd6 && n_search == 0 && locked === 1'b0);
            wr(8'h22, 16'd0);
            wr(8'h00, 16'h8026);               // RESTART (the trim kept off)
            cycles(4);
            rd(8'h22, d);
            check($sformatf("flap: a restart ends the park and clears RETRY.LOSS (0x%04x)", d), d == 16'h0000 && dut.st != 3'd6);
            lock_and_check("16+1/8 after the restart", 16, 8192);
            m.bb_flip = 384;
            took = 0;
            while (took < 5000 && locked === 1'b1) begin @(posedge clk_ref); took++; end
            m.bb_flip = 0;
            cycles(4);
            rd(8'h22, d);
            check($sformatf("flap: RETRY.MAX = 0: the first loss of lock parks (RETRY 0x%04x, state %0d, LOCK_FAIL %b)", d, dut.st, dut.f_lock),
                  d == 16'h8000 && dut.st == 3'd6 && dut.f_lock === 1'b1);
        end
        32: begin  // tail_slip
            // the trim tracking with its dither on (22+1/64, preset), then a restart whose
            // dither's last step meets a slip of phi0 (tail_late), twice: band search may begin
            // only once frac_acc has taken that step
            m.gain_err = 1.1;
            start();
            preset_trim(22.0 + 1024 / 65536.0);
            set_chan(22, 1024);
            lock_and_check("22+1/64", 22, 1024);
            for (int j = 1; j <= 2; j++) begin
                cycles(2000);
                check($sformatf("tail_slip: the trim tracks with its dither on before restart %0d (dith %b, locked %b)", j, dut.u_trim.dith, locked),
                      dut.u_trim.dith === 1'b1 && locked === 1'b1);
                ts_bad = 0; ts_search = 0; ts_reset = 0; ts_late = 0; ts_slip = 0;
                ts_on = 1'b1;
                tail_late();
                // the restart: CTRL.RESTART (no hop: a channel commit would hold RESET until the
                // channel has crossed, three phi0 edges and more, which covers the late step)
                wr(8'h00, 16'h8027);
                wait_st(3'd1, 200, took);
                cycles(8);
                ts_stop = 1'b1;
                cycles(192);
                ts_on = 1'b0;
                $display("  tail_slip: restart %0d: the dither's last step %0d, then %0d phi0 edges %.1f ns late, %0d reference periods with no phi0 edge from the step on; %0d cycles in RESET; in SEARCH %0d falling edges watched, %0d with a step left to add",
                         j, ts_last, ts_late, TS_LATE / 1000.0, ts_slip, ts_reset, ts_search, ts_bad);
                check($sformatf("tail_slip: restart %0d, a slip at the dither's last step (%0d; %0d late edges, %0d slips): band search begun with no step left to add (%0d of %0d edges)",
                                j, ts_last, ts_late, ts_slip, ts_bad, ts_search),
                      ts_late > 0 && ts_slip >= 1 && ts_last != 0 && ts_bad == 0 && ts_search >= 190 && ts_sel == 1'b0);
                // then the same channel committed again in band search (a restart and a hop), so
                // that the relock runs the fast-lock mode, as after a hop: the relock after
                // CTRL.RESTART alone, no hop, rose with 160 ppm of frequency error at 22+1/64, on
                // the logic before the RESET wait as well (the pending row restart_false_lock)
                wr(8'h02, 16'd1024);
                lock_and_check($sformatf("22+1/64 after restart %0d", j), 22, 1024);
            end
        end
        33: begin  // band_n12
            // band search at N = 12: band 7 at the preset (7.70 GHz) gives a divider edge every
            // 1.56 ns, the fastest of any channel's search; band 3 reads +2 or +3 counts (the
            // curves: +2.4), so a band 7 read as exact (0) would be chosen
            start();
            wr(8'h00, 16'h0026);               // the trim off
            bs_start();
            set_chan(12, 1024);
            lock_and_check("12+1/64", 12, 1024);
            bs_report("band_n12 at 12+1/64");
            $display("  band_n12: the model's pfd: %0d edges lost in its blanking, %0d phi0 edges on a set q0, %0d reference edges on a set up; %0d phi0 edges",
                     m.n_lost, m.n_extra, m.n_extra_ref, m.n_div);
        end
        34: begin  // pull_above
            // 18+1/8 (4.53 GHz; band search's band 5, from 3.4 % below) in band 6 by the band
            // override: released from the preset at 5.61 GHz, 24 % above; band 6 reaches 4.53 GHz
            // at about 0.26 V (its range 4.09 to 7.63 GHz over the pump's window). The
            // fast-lock mode runs after the commit (FAST_EN's reset value 1).
            start();
            wr(8'h03, 16'd6);
            set_chan(18, 8192);
            wr(8'h00, 16'h002e);               // the trim off, the band overridden: band 6
            took = 0;
            while (took < 200 && !(hold === 1'b0 && dut.st == 3'd2)) begin @(posedge clk_ref); took++; end
            meanq0 = m.fband(6, m.vpre);
            e0 = meanq0 / (m.chan * m.P_FREF) - 1.0;
            nb = m.n_div;
            umin = m.n_lost;
            umax = m.n_extra;
            // the ring's own count of divider edges over the 128 reference periods after the
            // release, from its frequency at each reference edge (vctrl there, band 6)
            meanq1 = 0.0;
            for (int c = 0; c < 128; c++) begin
                @(posedge clk_ref);
                meanq1 += m.fband(6, m.vnow()) * m.T / m.chan;
            end
            nb = m.n_div - nb;
            $display("  pull_above: released in band %0d (SETTLE %0d cycles after the write) from the preset, %.3f GHz, %s%.1f %% from the channel; %0d phi0 edges in the 128 reference periods after, the ring's frequency %.1f",
                     band, took, meanq0 * 1e-9, sgn(100 * e0), 100 * e0, nb, meanq1);
            check($sformatf("pull_above: released in band 6 at least 15 %% above the channel (%s%.1f %%)", sgn(100 * e0), 100 * e0),
                  band == 3'd6 && hold === 1'b0 && e0 > 0.15);
            check($sformatf("pull_above: the divider's edges at the ring's own rate after the release (%0d in 128 reference periods, the ring's frequency %.1f)", nb, meanq1),
                  nb > 141 && nb - meanq1 < 2.0 && meanq1 - nb < 2.0);
            wait_lock(LOCK_WAIT, ok, took);
            check($sformatf("pull_above: locked (after %0d cycles), cal_failed 0, band 6", took),
                  ok && cal_failed === 1'b0 && band == 3'd6);
            freq_ppm(FREQ_N, ppm);
            $display("  pull_above: band %0d, icode %0d, %0d cycles to lock, %.3f ppm over %0d periods, vctrl %.4f V; the model's pfd from the release: %0d edges lost in its blanking, %0d phi0 edges on a set q0",
                     band, icode, took, ppm, FREQ_N, m.vnow(), m.n_lost - umin, m.n_extra - umax);
            check($sformatf("pull_above: the pfd's frequency action ran (%0d edges not taken from the release)", m.n_lost - umin + m.n_extra - umax),
                  m.n_lost - umin + m.n_extra - umax > 0);
            check($sformatf("pull_above: frequency within 1 ppm of the channel in lock (%.3f)", ppm), ppm < 1.0 && ppm > -1.0);
        end
        default: $fatal(1, "tb_logic: no case %s", case_name);
        endcase
        common_end();
        $display("case %s: %0d passed, %0d failed, %0d cycles", case_name, n_pass, n_fail, cyc);
        if (n_fail != 0) $fatal(1, "tb_logic: case %s: %0d checks failed", case_name, n_fail);
        $finish;
    end

    // the step case's record: theta at every comparison, with its index
    always @(posedge clk_ref) begin
        if (rec_step && m.n_cmp > 0) $fwrite(fh, "%0d %.9e\n", m.n_cmp - 1, m.theta);
    end

endmodule
