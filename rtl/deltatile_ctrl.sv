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
//   seq          reset, band search (hold), release, settle, trim, lock; parks on failure
//   fast_lock    the fast-lock mode after a channel hop: fast = 1 and the pump at FAST_ICODE
//                for FAST_CYCLES reference cycles from the loop's release
//   regs         the register port and map (regs.sv has the map)
//
// Clocks: clk_div (phi0) clocks frac_acc and div_count's counter; everything else runs on
// clk_ref, the registers' port on its rising edge and the rest on its falling edge, half a
// reference period after the comparison, when no unit conducts.
//
// Crossings, each through a register at its receiving edge, so that no datapath runs in part
// of a period (the flow's timing at the slow Liberty corner, flow/run.tcl, flow/deltatile_ctrl.sdc):
//   to clk_div: n, the fraction F and the trim's dither dth are taken on phi0's rising edge
//     (n_d, f_d, dth_d) before frac_acc adds them: a change reaches the divider one divider
//     cycle later; in lock each reference cycle has one phi0 edge, so each dither word is added
//     once (while the loop slips, a word taken twice or missed moves the phase that frac_acc
//     keeps beside the residue with it, so the pairing holds);
//   to the falling edge of clk_ref: the residue (res_q), the dither's phase inside it (phi_q)
//     and its shape correction (corr_q) are taken there from the accumulator itself, and
//     frac_acc delays the residue and the phase by K_LAG - 1 divider cycles, so residue_mod and
//     dac_trim see the same residue for the same comparison as with K_LAG in frac_acc (in lock
//     phi0 comes half a reference period before the falling edge); the gain word (gain_q) is
//     taken there from the trim or the GAIN register.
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
// Reset (asynchronous, active low): every register at its reset value; no output is unknown.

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

    // datapath
    logic [15:0] residue;               // from frac_acc, clk_div domain
    logic [15:0] res_q;                 // the residue on clk_ref's falling edge
    logic signed [17:0] phi, phi_q;     // the dither's phase inside the residue, and on that edge
    logic signed [18:0] dth, dth_d;     // the trim's dither, and on phi0's rising edge
    logic signed [3:0]  carry_n;        // frac_acc's carries (not used further)
    logic [11:0] e12;                   // residue_mod's remainder, to the trim
    logic signed [7:0] corr, corr_q;
    logic [9:0]  gain, gain_q;
    logic [4:0]  n_d;                   // n and the fraction on phi0's rising edge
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
    logic        ld_locked, ld_slip;
    logic [2:0]  st;
    logic        bs_run, trim_run, ld_en, s_hold, s_locked, s_failed, f_band, f_trim, f_lock;

    regs #(
        .N_RST(N_RST[4:0]), .F_RST(F_RST[15:0]),
        .BAND_OVR_RST_EN(OVR_EN), .BAND_OVR_RST(OVR_B)
    ) u_regs (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .status(status), .trim_gain(gain_q),
        .trim_en(trim_en), .dem_en(dem_en), .lut_en(lut_en), .band_ovr_en(band_ovr_en),
        .icode_ovr_en(icode_ovr_en), .fast_en(fast_en), .fast_cycles(fast_cycles),
        .fast_icode(fast_icode), .n(n), .f(f), .band_ovr(band_ovr), .icode_ovr(icode_ovr),
        .gain(gain_reg), .icode_flat(icode_flat), .lut_flat(lut_flat), .restart(restart),
        .hop(hop));

    if (K_LAG < 1) begin : g_klag
        $error("deltatile_ctrl: K_LAG must be at least 1");
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            n_d   <= N_RST[4:0];
            f_d   <= F_RST[15:0];
            dth_d <= '0;
        end else begin
            n_d   <= n;
            f_d   <= f;
            dth_d <= dth;
        end
    end

    frac_acc #(.RES_LAG(K_LAG - 1), .RST_RATIO(N_RST[4:0])) u_acc (
        .clk_div(clk_div), .rst_n(rst_n), .n(n_d), .f(f_d), .dth(dth_d),
        .ratio(ratio), .carry(carry_n), .residue(residue), .phi(phi));

    shape_lut u_lut (.en(lut_en), .residue(residue), .table_flat(lut_flat), .corr(corr));

    assign gain = trim_en ? trim_gain : gain_reg;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            res_q  <= 16'd0;
            phi_q  <= '0;
            corr_q <= 8'sd0;
            gain_q <= 10'd512;
        end else begin
            res_q  <= residue;
            phi_q  <= phi;
            corr_q <= corr;
            gain_q <= gain;
        end
    end

    residue_mod u_mod (
        .clk_ref(clk_ref), .rst_n(rst_n), .residue(res_q), .gain(gain_q), .corr(corr_q),
        .q(q), .k(k_therm), .q_next(q_next), .e12(e12));

    dyn_match u_dem (.clk_ref(clk_ref), .rst_n(rst_n), .en(dem_en), .q_next(q_next), .k(k));

    div_count u_cnt (.clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .cnt(div_cnt));

    band_search #(.RST_BAND(OVR_B)) u_bs (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(bs_run), .div_cnt(div_cnt),
        .band(bs_band), .done(bs_done), .fail(bs_fail));

    dac_trim u_trim (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(trim_en), .run(trim_run), .bb(bb), .residue(res_q),
        .phi(phi_q), .e12(e12), .gain_init(gain_reg), .n(n), .gain(trim_gain), .dth(dth),
        .done(trim_done), .sat(trim_sat), .dp_fail(dp_fail), .quiet(trim_quiet),
        .dith(trim_dith), .tpos(trim_t));

    lock_det u_ld (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(ld_en), .bb(bb), .div_cnt(div_cnt),
        .dith(trim_dith), .tpos(trim_t), .locked(ld_locked), .slip(ld_slip));

    seq #(.RST_RELEASED(OVR_EN)) u_seq (
        .clk_ref(clk_ref), .rst_n(rst_n), .restart(restart), .band_ovr_en(band_ovr_en),
        .trim_en(trim_en), .bs_done(bs_done), .bs_fail(bs_fail), .trim_done(trim_done),
        .trim_ok(trim_done && !trim_sat && !dp_fail), .dither_quiet(trim_quiet),
        .trim_fail(trim_sat), .ld_locked(ld_locked), .st(st), .bs_run(bs_run),
        .trim_run(trim_run), .ld_en(ld_en), .hold(s_hold), .locked(s_locked),
        .cal_failed(s_failed), .f_band(f_band), .f_trim(f_trim), .f_lock(f_lock));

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
