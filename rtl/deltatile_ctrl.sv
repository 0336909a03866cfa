`timescale 1ps/1ps
// deltatile_ctrl: the logic of deltatile, at the reference rate (docs/blocks.md, "Logic").
//
// Parts, one module a file:
//   frac_acc     first-order accumulator of F and the trim's dither (clk_div domain): ratio =
//                N + carry (N or N + 1; under the dither N - 4 .. N + 5 at N >= 21, N - 2 ..
//                N + 3 below), residue
//   shape_lut    shape-mismatch correction from the residue's top bits (registers LUT_0..15)
//   residue_mod  sigma-delta split of the residue x gain + correction into q = 0..16
//   dyn_match    the q units on phi1, rotated (data-weighted averaging) or thermometer: k
//   div_count    divider edges counted in the clk_div domain, read in the clk_ref domain
//   band_search  the band whose frequency at the preset control voltage is nearest the channel
//   dac_trim     the cancellation gain word, a sign-error LMS of bb against past residues under
//                its own dither (added to the accumulator's input), at the channel's fraction:
//                a cold start before lock, then in the background
//   lock_det     lock and loss of lock from the cycle count and bb's changes (under the trim's
//                dither, the changes of the trim's tracker), with hysteresis
//   seq          reset, band search (hold), release, settle, lock, the trim's cold start with
//                lock watched, locked; on failure parked, and retried (RETRY.MAX times)
//   rst_sync     the clk_div domain's reset synchroniser
//   chan_cross   the channel (N and F, one word) into the clk_div domain, a full handshake
//   fast_lock    the fast-lock mode after a channel hop: fast = 1 and the pump at FAST_ICODE
//                for FAST_CYCLES reference cycles from the loop's release
//   regs         the register port and map (regs.sv has the map)
//   cdc_capture  the capture registers of each crossing below (the flops whose input comes from
//                the other clock domain), a plain flop bank: u_chan.u_word, u_chan.u_r1,
//                u_chan.u_a1, u_cnt.u_s1, u_phase_d, u_res_q, u_phi_q, u_corr_q. The logic bench
//                compiles a model of it in its place that takes each bit old or new where its
//                input moved within the flops' setup and hold window (benches/logic/cdc_capture.sv)
//
// Clocks: clk_div (phi0) clocks frac_acc, div_count's counter, the channel's and the dither's
// registers, the clk_div side of chan_cross and the reset synchroniser; everything else runs on
// clk_ref, the registers' port (and chan_cross's clk_ref side) on its rising edge and the rest on
// its falling edge, half a reference period after the comparison, when no unit conducts.
//
// Crossings. In lock each reference cycle has one phi0 edge, some 0.1 to 1.5 ns before the
// reference's rising edge (flow/deltatile_ctrl.sdc), so the paths between the two clocks keep a
// fixed phase; in power-up, band search, pull-in, a hop or a loss of lock they keep none, and
// each crossing is made safe at any phase:
//   div_count: the divider's edge count, a Gray code through two flops (rtl/div_count.sv).
//   the channel, to clk_div: chan_cross (rtl/chan_cross.sv), a full handshake: the committed
//     channel (N and F, one word) held in u_chan.x_n, u_chan.x_f (clk_ref) while the request
//     u_chan.req passes the two clk_div flops u_chan.r1, u_chan.r2; the clk_div side loads the
//     whole word into u_chan.n_d, u_chan.f_d when r2 differs from u_chan.r3, and r3 returns
//     through the two clk_ref flops u_chan.a1, u_chan.a2 before the word may change again. The
//     paths x_n/x_f -> n_d/f_d are asynchronous (stable by construction when taken), and so are
//     req -> r1 and r3 -> a1 (the synchronisers' first flops). A change reaches the divider on
//     the third phi0 edge after the commit's, and the divider one cycle after that.
//   the reset, to clk_div: rst_sync (rtl/rst_sync.sv), rst_n asserted at once and released
//     through the two clk_div flops u_rsync.s1, u_rsync.s2 (rst_div_n, every clk_div register's
//     reset): rst_n -> s1 is asynchronous, rst_div_n's release timed in the clk_div domain.
//   the trim's dither phase, to clk_div: taken on phi0's rising edge (phase_d, the capture) and
//     passed through a second clk_div register (phase_q) before frac_acc adds it, so that the
//     adder and the phase that frac_acc keeps read one settled word (a capture still settling at
//     the next edge could otherwise reach them as two). The trim hands over its phase itself
//     (18 bits, within +-2 periods), not its
//     increments, and frac_acc adds the difference from the phase it took at the edge before:
//     in lock each reference cycle has one phi0 edge and each phase is taken once; outside lock
//     (the dither runs only in the trim's TRIM and LOCKED, both after a lock) a phase missed (no
//     edge in a period) is added with the next one at the next edge, a second edge in one period
//     adds nothing, and a word taken while it changes (torn) is taken back at the next edge, so
//     each heals at the next edge and the phase that frac_acc hands back beside the residue is
//     always the one it added (rtl/dac_trim.sv, rtl/frac_acc.sv).
//   to the falling edge of clk_ref: the residue (res_q), the dither's phase inside it (phi_q)
//     and its shape correction (corr_q) are taken there from the accumulator itself (res_x
//     below), and frac_acc delays the residue and the phase by K_LAG - 1 divider cycles, so
//     residue_mod and dac_trim see the same residue for the same comparison as with K_LAG in
//     frac_acc (in lock phi0 comes 2.1 to 3.5 ns before the falling edge, far from it); the gain
//     word (gain_q) is taken there from the trim or the GAIN register (one domain).
//     Outside lock these three words are sampled at any phase, and one may be torn (some bits
//     of one update, some of the next) or late. Why that is harmless: they are read every
//     comparison and kept by nothing but two readers. (1) residue_mod splits res_q and corr_q
//     into the units k of the next comparison: a torn word moves that comparison's charge by at
//     most the DAC's whole range (16 units, about one VCO period of charge), once, at a time when
//     the loop's phase is off by far more (a word can be torn only where a phi0 edge meets the
//     falling edge, a phase error of some 2 ns: band search, with vctrl held, pull-in, a slip);
//     its remainder e (error feedback, within one unit whatever enters it) carries at most one
//     unit of the difference on, so the split that follows is another valid sequence with the
//     same mean and a running sum within one unit of the untorn one: no state of it is wrong, and
//     nothing is left to heal. (2) dac_trim takes res_q, phi_q and the remainder e12 into its
//     word W only while it runs: in TRIM, entered from a lock that lock_det found, with lock
//     watched, and in LOCKED; a loss of lock in TRIM restarts the cold start, its word discarded
//     (a new cold start begins from GAIN), and the CONFIRM cycles after the cold start's end
//     refuse a word whose last comparisons came while lock was being lost (rtl/seq.sv, TRIM); in
//     LOCKED a loss stops the trim within lock_det's UNLOCK_WIN windows, its few gated updates of
//     MU_T are the tracking's own noise, and the tracking takes the word back. So no word taken
//     outside lock outlives the comparison it disturbed, but in the tracking's bounded step.
//   the outputs to the core (ratio from clk_div; k, band, icode, hold, fast from clk_ref) cross
//     nothing in the logic: the divider takes the ratio in the VCO's domain (its budget counts
//     from phi0), the pfd/DAC the rest on the reference's (flow/deltatile_ctrl.sdc).
//
// Outputs to the core (ratio, k, band, icode, hold, fast) and the status bits come straight from
// flops: ratio from frac_acc, k from dyn_match, the others from the output registers below.
// fast (to the lpf cell's fast-lock switch) and icode change on the same edge: while fast = 1
// icode is FAST_ICODE, whatever the table or ICODE_OVR says.
//
// Parameters: the reset values of the channel (N_RST, F_RST) and of the band override
// (BAND_RST: 0..7 = override enabled with that band, so the sequencer starts released with
// hold = 0 and no band search; -1 = no override, the product's own start-up), and K_LAG, the
// residue's delay in clk_div cycles (1 for the divider, which takes its ratio one cycle after it
// is presented; at least 1, since the falling-edge register res_q is one of them). The defaults
// are the product's.
// Reset (asynchronous, active low): every register at its reset value at once; no output is
// unknown. rst_n is released in the clk_ref domain (the tile's synchroniser), and in the clk_div
// domain through rst_sync, on the second phi0 edge after it. frac_acc is held there for two phi0
// edges, and takes as its reset state the state that two updates of F_RST with no carry would
// leave (PRE = 2: acc = 2 F_RST), while res_x reads the first update's residue (F_RST, K_LAG =
// 1) from the first edge (edge1) and 0 before it; the ratio stays RST_RATIO = N_RST, which two
// updates with no carry present too. So for F_RST < 2^15 (every deck: 16+1/8, 24.0) the
// residue and the ratio after each phi0 edge from reset are those of an accumulator released
// with rst_n, as before the synchroniser: the loop deck's start (released from reset before the
// first phi0 edge, the band override from reset) is unchanged (tests/rtl/tb_ctrl.sv and
// ctrl_smoke check the ratio and k from the first edge; the loop bench at tt on this logic,
// `signoff sim signoff/deltatile.toml loop --corner tt --out build/loop_tt`, 2026-12-22 11:21 to
// 11:55 UTC, schematic, printed every figure of the results table's run W18 again: lock_ppm
// 17.9819, ref_spur -44.0015 dBc, phase0 54.62 ps, its loop_cycles.csv the same). For F_RST >= 2^15 the second update's
// carry is not taken: the first divider cycles run one VCO period long against the residue, a
// start phase of one period that the loop's pull-in takes up (the product's F_RST is 0).

module deltatile_ctrl #(
    parameter int N_RST    = 16,
    parameter int F_RST    = 0,
    parameter int BAND_RST = -1,
    parameter int K_LAG    = 1
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        bb,
    output logic [4:0]  ratio,
    output logic [15:0] k,
    output logic [2:0]  band,
    output logic [3:0]  icode,
    output logic        hold,
    output logic        fast,
    output logic        locked,
    output logic        cal_failed,
    input  logic        reg_we,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);

`include "icode_table_pkd.svh"

    localparam bit         OVR_EN  = (BAND_RST >= 0);
    localparam logic [2:0] OVR_B   = OVR_EN ? BAND_RST[2:0] : 3'd0;

    // registers
    logic        trim_en, dem_en, lut_en, band_ovr_en, icode_ovr_en, restart, hop, fast_en;
    logic [7:0]  fast_cycles;
    logic [3:0]  fast_icode;
    logic        fl_fast;
    logic [4:0]  n;
    logic [15:0] f;
    logic [2:0]  band_ovr;
    logic [3:0]  icode_ovr;
    logic [9:0]  gain_reg;
    logic [31:0] icode_flat;
    logic [127:0] lut_flat;
    logic [15:0] status;
    logic        chan_refused;
    logic [3:0]  retry_max, retry_cnt, lol_cnt;
    logic [1:0]  cold_cnt;
    logic        parked;

    // the clk_div domain's reset, and the channel's crossing
    logic        rst_div_n, edge1, chan_busy;

    // datapath
    logic [15:0] residue;               // from frac_acc, clk_div domain
    logic [15:0] res_x;                 // the residue, its first update during the release
    logic [15:0] res_q;                 // the residue on clk_ref's falling edge
    logic signed [17:0] phi, phi_q;     // the dither's phase inside the residue, and on that edge
    logic signed [17:0] trim_ph, phase_d;   // the trim's dither phase, and on phi0's rising edge
    logic signed [17:0] phase_q;            // the second clk_div stage, to frac_acc
    logic signed [3:0]  carry_n;        // frac_acc's carries (not used further)
    logic [11:0] e12;                   // residue_mod's remainder, to the trim
    logic signed [7:0] corr, corr_q;
    logic [9:0]  gain, gain_q;
    logic [4:0]  n_d;                   // the channel in the clk_div domain (chan_cross)
    logic [15:0] f_d;
    logic [4:0]  q, q_next;
    logic [15:0] k_therm;

    // control
    logic [9:0]  div_cnt;
    logic [2:0]  bs_band;
    logic        bs_done, bs_fail;
    logic [9:0]  trim_gain;
    logic        trim_done, trim_sat, dp_fail, trim_quiet, trim_dith;
    logic signed [19:0] trim_t;         // the trim's tracker, to lock_det
    logic        ld_locked, ld_slip, ld_cnt_only, trim_clr, trim_live, trim_good;
    logic [2:0]  st;
    logic        bs_run, trim_run, ld_en, s_hold, s_locked, s_failed, f_band, f_trim, f_lock;

    regs #(
        .N_RST(N_RST[4:0]), .F_RST(F_RST[15:0]),
        .BAND_OVR_RST_EN(OVR_EN), .BAND_OVR_RST(OVR_B)
    ) u_regs (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .status(status), .trim_gain(gain_q),
        .retry_cnt(retry_cnt), .lol_cnt(lol_cnt), .cold_cnt(cold_cnt), .parked(parked),
        .chan_refused(chan_refused), .retry_max(retry_max),
        .trim_en(trim_en), .dem_en(dem_en), .lut_en(lut_en), .band_ovr_en(band_ovr_en),
        .icode_ovr_en(icode_ovr_en), .fast_en(fast_en), .fast_cycles(fast_cycles),
        .fast_icode(fast_icode), .n(n), .f(f), .band_ovr(band_ovr), .icode_ovr(icode_ovr),
        .gain(gain_reg), .icode_flat(icode_flat), .lut_flat(lut_flat), .restart(restart),
        .hop(hop));

    if (K_LAG < 1) begin : g_klag
        $error("deltatile_ctrl: K_LAG must be at least 1");
    end

    rst_sync u_rsync (.clk_div(clk_div), .rst_n(rst_n), .rst_div_n(rst_div_n), .edge1(edge1));

    chan_cross #(.N_RST(N_RST[4:0]), .F_RST(F_RST[15:0])) u_chan (
        .clk_ref(clk_ref), .rst_n(rst_n), .commit(hop), .n_c(n), .f_c(f), .busy(chan_busy),
        .clk_div(clk_div), .rst_div_n(rst_div_n), .n_d(n_d), .f_d(f_d));

    // The trim's phase into the clk_div domain: phase_d, the capture (a capture register of its
    // own, u_phase_d, rtl/cdc_capture.sv: it takes a word that moves at any phase to phi0 outside
    // lock), then phase_q, the second stage, which alone reads it and alone feeds frac_acc (its
    // adder and its kept phase pl): a capture that is still settling at the next edge is passed on
    // as one word, so the adder and pl cannot take two readings of it (the lasting offset that the
    // phase's crossing removes). The path between the two is bounded in flow/deltatile_ctrl.sdc.
    cdc_capture #(.W(18)) u_phase_d (.clk(clk_div), .rst_n(rst_div_n), .en(1'b1), .d(trim_ph), .q(phase_d));

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) phase_q <= '0;
        else            phase_q <= phase_d;
    end

    frac_acc #(.RES_LAG(K_LAG - 1), .RST_RATIO(N_RST[4:0]), .PRE(2), .F_PRE(F_RST[15:0])) u_acc (
        .clk_div(clk_div), .rst_n(rst_div_n), .n(n_d), .f(f_d), .phase(phase_q),
        .ratio(ratio), .carry(carry_n), .residue(residue), .phi(phi));

    // the accumulator's first update, made while the synchroniser releases (edge1: the first
    // clk_div edge after rst_n rose): F_RST when the residue is the accumulator itself (K_LAG = 1)
    assign res_x = rst_div_n ? residue : (edge1 && K_LAG == 1) ? F_RST[15:0] : 16'd0;

    shape_lut u_lut (.en(lut_en), .residue(res_x), .table_flat(lut_flat), .corr(corr));

    // The gain word: the trim's while its run has its own word (trim_run, from the run's second
    // cycle: trim_live) or while its last result is good (done, not at an end stop, no DP_FAIL:
    // the word that tracks in LOCKED, and that a channel write keeps); GAIN otherwise. A word
    // that was refused (a loss of lock in TRIM, a restart there: the trim's done cleared), that
    // saturated, or that was left by a cold start not yet begun again stays W in the trim, and
    // took the residue through a retry's SEARCH, SETTLE and LOCKWAIT when the trim's word was
    // taken whenever TRIM_EN was set.
    assign trim_good = trim_done && !trim_sat && !dp_fail;
    assign gain = (trim_en && ((trim_run && trim_live) || trim_good)) ? trim_gain : gain_reg;

    // the residue, its dither phase and its correction, from the clk_div domain: capture
    // registers of their own on clk_ref's falling edge (u_res_q, u_phi_q, u_corr_q,
    // rtl/cdc_capture.sv); the gain word is of this domain
    cdc_capture #(.W(16), .FALL(1'b1)) u_res_q (.clk(clk_ref), .rst_n(rst_n), .en(1'b1), .d(res_x), .q(res_q));
    cdc_capture #(.W(18), .FALL(1'b1)) u_phi_q (.clk(clk_ref), .rst_n(rst_n), .en(1'b1), .d(phi), .q(phi_q));
    cdc_capture #(.W(8), .FALL(1'b1)) u_corr_q (.clk(clk_ref), .rst_n(rst_n), .en(1'b1), .d(corr), .q(corr_q));

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) gain_q <= 10'd512;
        else        gain_q <= gain;
    end

    residue_mod u_mod (
        .clk_ref(clk_ref), .rst_n(rst_n), .residue(res_q), .gain(gain_q), .corr(corr_q),
        .q(q), .k(k_therm), .q_next(q_next), .e12(e12));

    dyn_match u_dem (.clk_ref(clk_ref), .rst_n(rst_n), .en(dem_en), .q_next(q_next), .k(k));

    div_count u_cnt (.clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .rst_div_n(rst_div_n),
                     .cnt(div_cnt));

    band_search #(.RST_BAND(OVR_B)) u_bs (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(bs_run), .div_cnt(div_cnt),
        .band(bs_band), .done(bs_done), .fail(bs_fail));

    dac_trim u_trim (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(trim_en && !trim_clr), .run(trim_run), .bb(bb), .residue(res_q),
        .phi(phi_q), .e12(e12), .gain_init(gain_reg), .n(n), .gain(trim_gain), .phase(trim_ph),
        .done(trim_done), .sat(trim_sat), .dp_fail(dp_fail), .quiet(trim_quiet),
        .dith(trim_dith), .tpos(trim_t));

    lock_det u_ld (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(ld_en), .bb(bb), .div_cnt(div_cnt),
        .dith(trim_dith), .tpos(trim_t), .cnt_only(ld_cnt_only), .locked(ld_locked), .slip(ld_slip));

    seq #(.RST_RELEASED(OVR_EN)) u_seq (
        .clk_ref(clk_ref), .rst_n(rst_n), .restart(restart), .band_ovr_en(band_ovr_en),
        .trim_en(trim_en), .bs_done(bs_done), .bs_fail(bs_fail), .trim_done(trim_done),
        .trim_ok(trim_good), .dither_quiet(trim_quiet), .taken0(phi_q == 18'sd0),
        .trim_fail(trim_sat), .ld_locked(ld_locked), .chan_busy(chan_busy),
        .retry_max(retry_max), .st(st), .bs_run(bs_run), .trim_run(trim_run), .trim_live(trim_live),
        .trim_clr(trim_clr), .ld_en(ld_en), .ld_cnt_only(ld_cnt_only), .hold(s_hold),
        .locked(s_locked), .cal_failed(s_failed), .parked(parked), .retry_cnt(retry_cnt), .lol_cnt(lol_cnt),
        .cold_cnt(cold_cnt), .f_band(f_band), .f_trim(f_trim), .f_lock(f_lock));

    // the sequencer's SETTLE state (seq.sv's S_SETTLE) releases the loop
    fast_lock u_fast (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(fast_en), .hop(hop), .released(st == 3'd2),
        .cycles(fast_cycles), .fast(fl_fast));

    // Output registers: band and icode as selected, hold and the status bits from seq.
    logic [2:0] band_nx;
    logic [3:0] icode_nx;
    assign band_nx  = band_ovr_en ? band_ovr : bs_band;
    assign icode_nx = fl_fast ? fast_icode : icode_ovr_en ? icode_ovr : icode_flat[4*band_nx +: 4];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band       <= OVR_B;
            icode      <= ICODE_PACKED[4*OVR_B +: 4];
            hold       <= !OVR_EN;
            fast       <= 1'b0;
            locked     <= 1'b0;
            cal_failed <= 1'b0;
        end else begin
            band       <= band_nx;
            icode      <= icode_nx;
            hold       <= s_hold;
            fast       <= fl_fast;
            locked     <= s_locked;
            cal_failed <= s_failed;
        end
    end

    // The status word's own copies of band and fast, held inverted (band_st_n = ~band, fast_st_n
    // = ~fast at every edge and in reset): the output flops of band and fast then drive their
    // pins alone, as k's, icode's and hold's do, and not the register port's read path besides
    // (the outputs to the core bind the setup slack at the slow Liberty corner; a flop whose
    // output also reaches the read path took some 25 ps longer to its pin, flow/deltatile_ctrl.sdc).
    // Held inverted, so that synthesis does not merge them with the output flops (two flops of
    // one input and one reset are merged).
    logic [2:0] band_st_n;
    logic       fast_st_n;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band_st_n <= ~OVR_B;
            fast_st_n <= 1'b1;
        end else begin
            band_st_n <= ~band_nx;
            fast_st_n <= ~fl_fast;
        end
    end

    assign status = {1'b0, ~band_st_n, ~fast_st_n, st, trim_done, dp_fail, trim_sat, f_lock, f_trim,
                     f_band, cal_failed, locked};

endmodule
