`timescale 1ps/1ps
// dac_trim: the DAC-gain trim of deltatile, a sign-error LMS on the cancellation gain word whose
// zero is the exact gain wherever bb's decision point lies. It runs at the channel's own
// fraction, with the loop settled and the output on its channel: a cold start after reset (the
// sequencer declares lock after it), then in the background while the loop is locked, across
// channel writes, which keep the word (rtl/seq.sv: run = 1 in TRIM, and in LOCKED after a cold
// start that ended well).
//
// What bb means. The pfd cell's bb is 1 when the reference edge came before phi0 delayed by a
// replica of the up pulse (the decision point Tdp): t_ref - t_phi0 < Tdp. bb sees the divider's
// edge before the cancellation: t_ref - t_phi0 = L0 + tau Tv - d, with tau the comparison's own
// timing in VCO periods (the accumulator's residue less the dither's whole periods, below) and d
// the output's phase error. The cancellation is in charge, so the gain error reaches bb only
// through d: the uncancelled charge of a comparison, (1 - g) r Tv for a residue r and a
// cancellation gain g (the word times the DAC's own gain; 1 = exact), moves d over the
// comparisons after it, by the loop's response at each lag.
//
// The dither. With a first-order accumulator the residues follow from one another (r_n = r_n-1 + F
// mod 1), so every past residue predicts the present one, on which bb depends directly; at 16+1/64
// their pattern also lies inside the loop's bandwidth. The trim therefore adds a dither to the
// accumulator's input: w_n, the top 16 bits of a xorshift32 generator (fixed seed SEED, one step a
// comparison), gives the phase phi_n = w_n - 2 w_n-1 + w_n-2 (1/65536 of a VCO period). The trim
// hands frac_acc the phase itself (the register phase, 18 bits signed, within +-2 periods; +-1 for
// the first order below), not its increments: frac_acc adds to F the difference between the phase
// it takes at a phi0 edge and the one it took at the edge before, and hands back, beside the
// residue, the phase it took (rtl/frac_acc.sv). Its sum telescopes, so the mean frequency does not
// move; the divider's edges move by whole VCO periods only (the carries), and the cancellation moves the
// charge by g phi_n: at g = 1 the output is phase-modulated by phi, a second difference of white
// words (a high-pass: the loop passes little of it). Its first difference lies within +-4 periods,
// so the divider's cycles run from N - 4 to N + 5 VCO periods. Below N = ORD2_N (21) the phase is
// the first difference w_n - w_n-1 (cycles N - 2 .. N + 3), which keeps at least N - 2 >= 10
// periods a cycle for the ratio's path (the SDC's budget for the ratio counts (cycle - 8) VCO
// periods from phi0), at more of the output's phase (the model's time domain, theta's jitter over
// 0.1 to 100 MHz with the dither on, the word exact: 2.85 ps at tt 16+1/64 and 4.92 ps at 12+1/64
// for the first order, against 1.86 ps for the second order at 16+1/64; 0.26 ps with it off at
// 16+1/64; the failure note "The LMS trim in the logic bench", its last two sections): there the
// dither runs in the cold start only, before lock is declared, and the trim then holds its word
// with the dither off (no tracking below N = 21, 5.25 GHz). Each residue r_n = (r0_n + phi_n) mod 1
// is then uniform and independent of any one w (each w is uniform over the whole period), hence of
// phi_n's linear part and of every other residue. Half or a quarter of the range does not serve:
// the residues then keep the channel's pattern, the dither's own charge g phi (not 1 - g) dominates
// the correlation, and in the model the word ran off by 11 to 14 % (the failure note "Fractional
// spur ... after the trim", its fourth attempt).
//
// Why the first order up to N = 20, not only below 14: the second order's timings reach L0 - 2 Tv,
// and where they bring phi1 after the reference edge (tau below g - L0/Tv) the phi1 units conduct
// nothing, those comparisons are not cancelled and the word rises to make up: in the model, from
// the exact word, tt 16+1/64 at -150 ps from L0, +0.61 % with the second order and -0.37 % with the
// first (means over three dither seeds, 1048576 comparisons); ff 16+1/64 reached 1 % over
// -150..+250 ps only with the first order. At N >= 21 (Tv <= 190.5 ps) the first order starves the
// low end of the decision point's range of updates (DP_FAIL at tt 23+63/64 in the model), so the
// second order stays there. What it costs: no background tracking at 14 <= N < 21 (the word held
// from the cold start's end; the dither off in lock, which lowers the output's jitter there).
//
// The correlation. The regressor is the residue itself, zero-mean, less the split's remainder
// that it drives (residue_mod's error q - x = e_before - e_after, with e_after correlated with
// r_n by about 1/192 of a unit; left in, it offsets the zero by about 0.4 %):
//     z_n = r_n - e12_n - 30720          (e12: e's top 12 bits, in 1/65536 of a period; 30720 =
//                                         32768 - 2048, the two means)
// summed over past lags with a geometric weight, Z_n = sum_{k >= 2} (1 - 2^-ZL)^(k-2) z_n-k (the
// loop's response to a comparison's charge builds over the lags 2 to about 16 at 3 to 8 MHz of
// bandwidth; lag 1 carried little in the model). Z_n does not depend on the present residue or
// the present dither, so bb's direct dependence on them, and wherever its decision point lies,
// drop out of E[(2 bb_n - 1) Z_n], which is proportional to -(1 - g): zero at the exact gain.
// The update is W += (bb ? Z : -Z) >>> mu, W the word with WF fraction bits.
//
// The gate. bb carries information only where its decision point lies within the output's phase
// spread of the comparison's timing: a tracker T follows the decision point in tau (T += 2^TS
// when bb = 1 and tau > T, T -= 2^TS when bb = 0 and tau < T: it settles where those two are
// equally likely, at the decision point), and only comparisons with |tau - T| < 2^GW update W.
// In the model at tt, 16+1/64: 3.5 % of the comparisons. D, bb's running duty over the gated
// comparisons (D += ((bb << 10) - D + 2^(DS-1)) >>> DS, rounded, so that a constant bb leaves it
// at 32 or 993), must lie within DLO .. DHI (48 .. 976 of 1024) for an update: where bb is a
// constant at its threshold (an integer channel, whose comparisons' timings lie a whole period
// apart, or a decision point beyond them) an update would only add the regressor's noise, and
// the word would walk; a bb that is 1 at 5 % of the gated comparisons still carries the sign.
// The comparisons' timings lie on the channel's residue levels (1/64 of a period apart at
// 16+1/64, 1/8 at 16+1/8) plus whole periods; bb reads the gain only where a level lies within
// the output's phase spread (about 2 ps rms under the dither) of its decision point, so at a
// coarse fraction the cold start may end in dp_fail for some decision points (the word GAIN).
//
// Schedule. k counts the comparisons since run rose (saturating at N_COLD), n_upd the cold
// start's updates (the gated, live comparisons that moved W; saturating at 65535). No update
// while k < WARM (the tracker finds the decision point, Z fills). Cold start (done = 0): the gear
// by the count of updates, mu = MU0 while n_upd < U0, MU1 while n_upd < U1, MU2 after; after
// N_COLD comparisons (1048575, 4.19 ms at 250 MHz) done = 1, and:
//   dp_fail when fewer than TRIM_MARGIN updates were made (bb was a constant at its threshold:
//     the decision point lies outside the comparisons' timing, or the channel is an integer one
//     and the output's spread does not reach it): the word goes back to gain_init and stays, and
//     the dither stops (no tracking until a new cold start);
//   sat when W reached either end of its range during the cold start, or the word lies below
//     TRIM_MIN or above TRIM_MAX (the sequencer parks the loop and raises cal_failed).
// Then it tracks with mu = MU_T for as long as run = 1 (at N >= ORD2_N; below, it holds its word
// with the dither off). Why the gear by updates and the cold start's length (the model, the
// failure note "The LMS trim in the logic bench", its section "A longer cold start ..."): the
// word's scatter over the dither's realisation is a shortage of data, not the step's noise
// (0.5 % sd after 262144 comparisons, 0.2 to 0.3 % after 1048576 with MU2 = 4); and a gear by
// comparisons leaves the word short of exact where the gated updates are rare (a decision point
// far from L0 + Tv/2), while a gear by updates takes the same number of steps at each mu
// wherever the decision point lies. With the first order below N = 21 this schedule brought the
// word within 1 % of exact for the decision point -150..+250 ps after L0 at tt, ss and ff
// 16+1/64, and at 12+1/64 and 23+63/64 at every corner but ff 12+1/64 (the charge law: there L0
// lies below the 2 Tv that the first order's timings need; no schedule of the trim reaches it).
// run = 0 (a restart: a channel write,
// band search, a failure) holds W and stops the dither (its words fall to 0, the phase returns
// to 0 in three comparisons, and quiet rises two comparisons later, once frac_acc has added the
// phase's last step in lock (the crossing's two clk_div registers): quiet tells the sequencer,
// which holds its RESET state until then, so
// that band search counts no dithered cycle; a phi0 edge missed just then still adds that step
// at the next edge); when run rises again after a cold start that ended well (done, not
// sat, not dp_fail) it tracks on after WARM comparisons (the tracker keeps its place, the word
// its value); otherwise the run is a new cold start from gain_init. en = 0 (CTRL.TRIM_EN = 0)
// clears done and the flags.
//
// Range (model, docs/failures/model-frac-spur.md, fourth attempt): the decision point anywhere the
// comparisons' timing reaches, L0 + tau Tv with tau from about -2 to 3 periods under the
// dither, where bb toggles often enough; the failure note has the word's error in 10 ps steps.
// The DAC's own gain at least 1: sixteen units cover g_a of a VCO period, so below 1 no word
// cancels the residues above g_a; the word then climbs past TRIM_MAX (sat).
//
// Parameters (defaults):
//   GAIN_W = 10, GAIN_FRAC = 9   the gain word of residue_mod: 512 = 1.0
//   WF     = 16                  fraction bits of W below the word
//   ZL     = 3                   the regressor's weight 1 - 1/8 a lag (about 8 lags)
//   TS     = 6                   the tracker's step, 64/65536 of a period (0.25 ps at 4 GHz)
//   GW     = 11                  the gate's half-width, 1/32 of a period (7.8 ps at 4 GHz)
//   DS = 6, DLO = 48, DHI = 976  bb's duty at the gate over about 64 gated comparisons; updates
//                                while it lies within 4.7 .. 95.3 %
//   MU0, MU1, MU2 = 1, 2, 4      the cold start's gear: each step Z >>> mu. In the model at tt
//                                16+1/64 40673 of the cold start's comparisons updated with the
//                                decision point 51.6 ps after L0, 3611 at -161.6 ps: MU2 takes
//                                most of the updates wherever the decision point lies
//   U0 = 512, U1 = 2048          the gear's ends, in the cold start's updates
//   MU_T   = 5                   tracking (N >= ORD2_N): half MU2's step
//   N_COLD = 1048575             the cold start's comparisons (4.19 ms at 250 MHz; 2^20 - 1,
//                                the most that k's 20 bits count)
//   WARM   = 1024                comparisons before the first update of each run
//   TRIM_MARGIN = 512            updates that a cold start needs (a constant bb still gives
//                                about 90 while D leaves 1/2; 112 in the model at +587.3 ps
//                                after L0 at tt 16+1/64, beyond the first order's reach)
//   TRIM_MIN = 256, TRIM_MAX = 576   the results that are not end stops (0.5 .. 1.125)
//   SEED   = 625341585           the generator's seed, 0x2545F491
//   ORD2_N = 21                  the second-order dither at N >= 21 (Tv <= 190.5 ps), the first
//                                below (the SDC's phase and ratio budgets follow it)
// Outputs to lock_det: dith (the dither runs) and tpos (T). Under the dither lock_det reads the
// loop's phase from T, which pairs each bb with its comparison's timing, not from bb's count.
// Cost: the generator (32 flops), three words of history and the phase, the quadruple's two stages,
// W, T, D, Z and its lag, k and the 16-bit count of updates.
//
// Clock: the falling edge of clk_ref, with residue_mod: bb of comparison n is stable from shortly
// after the rising edge n; r_app, phi_app hold the residue and the dither's phase inside it (the
// phase that frac_acc took and added, one that this module gave: a phi0 edge missed, doubled or
// taken while the phase changed pairs the residue with what frac_acc added all the same, and the
// next edge takes the phase as it stands) that residue_mod loaded for comparison n, e12 the
// remainder it left. The quadruple passes one more
// register (bb_s, r_s, phi_s, e_s) before the update, which then runs from registers in one whole
// reference period (the flow's timing at the slow Liberty corner, flow/run.tcl).
// Reset (asynchronous, active low): idle, gain = unity (2^GAIN_FRAC), flags 0, the generator at
// SEED.

module dac_trim #(
    parameter int          GAIN_W      = 10,
    parameter int          GAIN_FRAC   = 9,
    parameter int          WF          = 16,
    parameter int          ZL          = 3,
    parameter int          TS          = 6,
    parameter int          GW          = 11,
    parameter int          DS          = 6,
    parameter int          DLO         = 48,
    parameter int          DHI         = 976,
    parameter int          MU0         = 1,
    parameter int          MU1         = 2,
    parameter int          MU2         = 4,
    parameter int          MU_T        = 5,
    parameter int          U0          = 512,
    parameter int          U1          = 2048,
    parameter int          N_COLD      = 1048575,
    parameter int          WARM        = 1024,
    parameter int          TRIM_MARGIN = 512,
    parameter int          TRIM_MIN    = 256,
    parameter int          TRIM_MAX    = 576,
    parameter int          SEED        = 625341585,  // 32'h2545F491
    parameter int          ORD2_N      = 21
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               en,         // CTRL.TRIM_EN: 0 clears done (the next run is cold)
    input  logic               run,        // 1: the loop is released and settled: trim
    input  logic               bb,         // bang-bang sample of the comparison just made
    input  logic [15:0]        residue,    // residue being loaded into residue_mod (next comparison)
    input  logic signed [17:0] phi,        // the dither's phase inside that residue
    input  logic [11:0]        e12,        // residue_mod's remainder after its last split
    input  logic [GAIN_W-1:0]  gain_init,  // the register's gain: the cold start's, and dp_fail's
    input  logic [4:0]         n,          // the channel's N: the dither's order (ORD2_N)
    output logic [GAIN_W-1:0]  gain,       // gain word to residue_mod while the trim owns it
    output logic signed [17:0] phase,      // the dither's phase, to the accumulator (registered)
    output logic               done,       // the cold start has ended (result valid)
    output logic               sat,        // the cold start's result is at an end stop
    output logic               dp_fail,    // bb never toggled at its threshold: gain_init kept
    output logic               quiet,      // the dither has ended: its words and phase all 0, the
                                           // phase for three edges
    output logic               dith,       // the dither runs (its words come from the generator)
    output logic signed [19:0] tpos        // the tracker T, to lock_det (its phase under the dither)
);

    localparam int AW = GAIN_W + WF;                     // W's width

    // ------------------------------------------------------------------ the dither generator
    logic [31:0]        x, x_a, x_b, x_nx;
    logic [15:0]        w1, w2, w3, wn;
    logic signed [18:0] ph_nx;     // the phase after this edge, within +-2 x 65535 (18 bits hold it)
    logic               ph_was0;   // the phase was 0 before the last edge as well
    logic               ph_was1;   // and before the edge before it
    logic               ord2;      // the second-order dither (N >= ORD2_N), taken when run rises
    assign x_a  = x ^ {x[18:0], 13'd0};         // x ^= x << 13
    assign x_b  = x_a ^ {17'd0, x_a[31:17]};    // x ^= x >> 17
    assign x_nx = x_b ^ {x_b[26:0], 5'd0};      // x ^= x << 5

    // ------------------------------------------------------------------ the quadruple
    logic [15:0]        r_app, r_s;
    logic signed [17:0] phi_app, phi_s;
    logic [11:0]        e_s;
    logic               bb_s;

    // ------------------------------------------------------------------ the update
    logic [AW-1:0]      W;
    logic signed [19:0] T;
    logic [10:0]        D;         // bb's duty at the gate, of 1024
    logic signed [11:0] dD;
    logic               live;
    logic signed [20:0] Z;
    logic signed [16:0] zp;
    logic [19:0]        k;
    logic [15:0]        n_upd;     // the cold start's updates (the gear's count)
    logic               hit_end, frozen, run_d;

    logic signed [18:0] tau;
    logic signed [16:0] z;
    logic signed [20:0] dtau;
    logic               gate, upd, up, dn;
    logic signed [20:0] zs;        // bb ? Z : -Z
    logic signed [20:0] dw;        // zs >>> mu
    logic signed [AW+1:0] w_sum;
    logic [AW-1:0]      w_nx;
    logic               end_nx;
    logic [15:0]        n_upd_nx;
    logic               finish;

    // the dither's words: 0 while the trim stands (run = 0, or frozen after dp_fail)
    logic               dith_on;
    assign dith_on = run && !frozen && (ord2 || !done);
    assign wn   = dith_on ? x_nx[31:16] : 16'd0;
    assign dith = dith_on;
    assign tpos = T;

    assign tau  = $signed({3'b000, r_s}) - $signed({phi_s[17], phi_s});
    assign z    = $signed({1'b0, r_s}) - $signed({5'd0, e_s}) - 17'sd30720;
    assign dtau = $signed({{2{tau[18]}}, tau}) - $signed({T[19], T});
    assign gate = (dtau < $signed(21'(1 << GW))) && (dtau > -$signed(21'(1 << GW)));
    assign live = (D >= 11'(DLO)) && (D <= 11'(DHI));
    assign upd  = gate && live && (k >= 20'(WARM)) && !frozen && (ord2 || !done);
    assign dD   = ($signed({1'b0, bb_s, 10'd0}) - $signed({1'b0, D}) + $signed(12'(1 << (DS - 1)))) >>> DS;
    logic signed [19:0] tau_x;
    assign tau_x = $signed({tau[18], tau});
    assign up   = bb_s && (tau_x > T);
    assign dn   = !bb_s && (tau_x < T);
    assign zs   = bb_s ? Z : -Z;

    always_comb begin
        // the gear by the cold start's updates so far (n_upd before this one)
        if (done)                 dw = zs >>> MU_T;
        else if (n_upd < 16'(U0)) dw = zs >>> MU0;
        else if (n_upd < 16'(U1)) dw = zs >>> MU1;
        else                      dw = zs >>> MU2;
    end

    assign w_sum  = $signed({2'b00, W}) + (upd ? $signed({{(AW+1-21){dw[20]}}, dw}) : $signed((AW+2)'(0)));
    assign w_nx   = (w_sum < 0) ? '0 : (w_sum > $signed({2'b00, {AW{1'b1}}})) ? '1 : w_sum[AW-1:0];
    assign end_nx = hit_end || (w_sum < 0) || (w_sum > $signed({2'b00, {AW{1'b1}}}));
    assign n_upd_nx = (upd && !done && n_upd != 16'hFFFF) ? n_upd + 1'b1 : n_upd;
    assign finish  = !done && (k == 20'(N_COLD - 1));

    assign gain  = W[AW-1:WF];
    // quiet two edges after the phase has returned to 0 (ph_was0, ph_was1): frac_acc adds the
    // phase's last step two phi0 edges after the crossing's capture takes it (the capture
    // phase_d, then the second stage phase_q: rtl/deltatile_ctrl.sv), so the sequencer, which
    // reads quiet on the next falling edge, leaves RESET after that step (as it did when the
    // increments crossed and quiet waited for the last increment to be 0)
    assign quiet = (w1 == 16'd0) && (w2 == 16'd0) && (w3 == 16'd0) && (phase == 18'sd0) && ph_was0
                   && ph_was1;
    // the phase of the words after this edge (wn, w1, w2 become w1, w2, w3): w_n - 2 w_n-1 +
    // w_n-2 at N >= ORD2_N, w_n - w_n-1 below
    assign ph_nx = ord2 ? $signed({3'b000, wn}) - 19'sd2 * $signed({3'b000, w1}) + $signed({3'b000, w2})
                        : $signed({3'b000, wn}) - $signed({3'b000, w1});

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            x       <= 32'(SEED);
            w1      <= '0;
            w2      <= '0;
            w3      <= '0;
            phase   <= '0;
            ph_was0 <= 1'b1;
            ph_was1 <= 1'b1;
            ord2    <= 1'b1;
            r_app   <= '0;
            phi_app <= '0;
            r_s     <= '0;
            phi_s   <= '0;
            e_s     <= '0;
            bb_s    <= 1'b0;
            W       <= AW'(1) << (GAIN_FRAC + WF);   // unity; gain_init is not a constant
            T       <= '0;
            D       <= 11'd512;
            Z       <= '0;
            zp      <= '0;
            k       <= '0;
            n_upd   <= '0;
            hit_end <= 1'b0;
            frozen  <= 1'b0;
            run_d   <= 1'b0;
            done    <= 1'b0;
            sat     <= 1'b0;
            dp_fail <= 1'b0;
        end else begin
            // the dither: its words fall to 0 when run does, and the phase with them
            if (dith_on) x <= x_nx;
            w1  <= wn;
            w2  <= w1;
            w3  <= w2;
            ph_was0 <= (phase == 18'sd0);
            ph_was1 <= ph_was0;
            phase <= ph_nx[17:0];
            if (run && !run_d) ord2 <= (n >= 5'(ORD2_N));
            // the quadruple, one comparison late
            r_app   <= residue;
            phi_app <= phi;
            bb_s    <= bb;
            r_s     <= r_app;
            phi_s   <= phi_app;
            e_s     <= e12;
            run_d   <= run;
            if (!en) begin
                done    <= 1'b0;
                sat     <= 1'b0;
                dp_fail <= 1'b0;
                frozen  <= 1'b0;
                k       <= '0;
            end else if (run && !run_d) begin
                // a run begins: a cold start unless one has ended well, the regressor empty
                k  <= '0;
                Z  <= '0;
                zp <= '0;
                if (!done || sat || dp_fail) begin
                    done    <= 1'b0;
                    W       <= AW'(gain_init) << WF;
                    T       <= '0;
                    D       <= 11'd512;
                    n_upd   <= '0;
                    hit_end <= 1'b0;
                    sat     <= 1'b0;
                    dp_fail <= 1'b0;
                    frozen  <= 1'b0;
                end
            end else if (run) begin
                W    <= w_nx;
                T    <= up ? T + $signed(20'(1 << TS)) : dn ? T - $signed(20'(1 << TS)) : T;
                if (gate) D <= 11'($signed({1'b0, D}) + dD);
                n_upd <= n_upd_nx;
                Z    <= Z + $signed({{4{zp[16]}}, zp}) - (Z >>> ZL);
                zp   <= z;
                if (k != 20'(N_COLD)) k <= k + 1'b1;
                if (!done) hit_end <= end_nx;
                if (finish) begin
                    done <= 1'b1;
                    if (n_upd_nx < 16'(TRIM_MARGIN)) begin
                        dp_fail <= 1'b1;
                        frozen  <= 1'b1;
                        W       <= AW'(gain_init) << WF;
                    end else if (end_nx || w_nx[AW-1:WF] < GAIN_W'(TRIM_MIN) ||
                                 w_nx[AW-1:WF] > GAIN_W'(TRIM_MAX))
                        sat <= 1'b1;
                end
            end
        end
    end

endmodule
