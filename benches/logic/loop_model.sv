`timescale 1ps/1fs
// loop_model: a real-number model of deltatile's analog loop, for the logic bench. It drives the
// logic's inputs (clk_ref, clk_div = phi0, bb) and takes its outputs (ratio, k, band, icode,
// hold, fast), so the logic's loops close around it.
//
// The equations are those of the phase-domain model (model/pll.py), on its parameters at the
// typical corner (model/params_tt.json, through benches/logic/model_params.py):
//   VCO      in band b the ring runs at f_b(v) (the model's tuning curve, tabulated at 1 mV and
//            interpolated), times vco_scale (1; a bench case scales it); its phase phi (in VCO
//            cycles) integrates f over each stretch of constant pump current at the stretch's
//            mean control voltage.
//   divider  counts VCO cycles: divider edge m comes when phi reaches the sum of the ratios; the
//            ratio that the logic presents after edge m-1 sets the cycle from edge m to m+1
//            (the divider takes its ratio one cycle late, K_LAG = 1). phi0 is that VCO edge, phi1
//            the next one, one VCO period Tv = 1 / f later.
//   pump     the model's charge box (pll.charge_box): sixteen unit currents Iu(icode) x rel_i
//            (rel: equal, or drawn with the measured unit spread, normalised to mean 1), unit i
//            on phi1 when k[i]; the units on phi1 start g Tv after phi0, g = dac_gain x
//            gain_err (gain_err = 1; the trim cases set 0.8 or 1.2), and the k units take
//            bend(k) Iu Tv more; the up source Iup = iup_ratio x 16 Iu runs from the reference
//            edge until Tup' = lock_s / iup_ratio after the later of that edge and phi1 (the
//            pfd's reset waits for q1 as well as for up): with phi1 after the reference the
//            units on phi0 conduct from phi0 to it, those on phi1 nothing, and up runs to
//            phi1 plus Tup'; a reference before phi0 runs the up source to phi1 plus Tup' and no
//            down unit (pll.segments' three cases). A comparison's current starts no earlier
//            than the end of the one before (the detector saturates rather than slips).
//   filter   the lpf cell's network exactly, as pll.Filter3 solves it: R1 in series with C1,
//            in parallel with C2, from cp to vss, then R2 from cp to vctrl with C3 from vctrl
//            to vss (the third pole); the pump drives cp and the ring sees vctrl. Its three
//            node voltages (v1 on C1, v2 = cp, v3 = vctrl) move as dx/dt = A x + b i, solved in
//            A's eigenvectors (model_params.py writes them from pll.Filter3: one mode of rate 0,
//            the network's charge, and two decaying ones): under a constant current i for a
//            time t each mode z moves to e^(mu t) z + beta i (e^(mu t) - 1) / mu (z + beta i t
//            at rate 0), and the integral of vctrl over the stretch follows mode by mode. While
//            fast = 1, R1 is P_R1F (the fast-lock switch on, pll.Filter3.set_r1: the node
//            voltages kept, the modes of the other set) when the parameters carry one (P_R1F >
//            0), else R1 stays (parameters from before the switch: only the pump's code
//            moves). hold = 1 holds every node at the preset (vc_lo + vc_hi) / 2, the control
//            voltage at which band search compares the bands.
//   bb       1 when t_ref - t_phi0 < lock_s + bb_offset_s + dp_shift (the decision point; the
//            bench's dp_shift moves it), plus a comparator noise of bb_noise seconds rms (0
//            unless a case sets it, seeded).
// The reference: edge n at (n + 1) T, plus step_s from edge step_n on (a phase step).
// theta_n (recorded at each reference edge) is t_ref - phi / fc, the delay of the VCO's edges
// against the ideal grid of the channel fc = chan x fref (the bench sets chan), as in the model.
//
// Bench controls (variables, set by hierarchical assignment): gain_err, dp_shift, vco_scale,
// bb_noise, seed, step_s, step_n, bb_flip (> 0: bb is forced to 1 for bb_flip comparisons, then
// to 0 for as many, and so on, whatever the phase: a bb whose count no window of lock_det finds
// quiet twice in a row at 384), kick_v / kick_n (every node of the filter moved by kick_v at
// comparison kick_n), chan, rel[0:15] (unit currents), start_qt / start_u (the filter's start:
// its total charge C1 v1 + C2 v2 + C3 v3 and v2 - v1, with vctrl starting at cp; 0 and 0: every
// node at 0 V), go (the model starts when go rises).

module loop_model (
    output logic       clk_ref,
    output logic       clk_div,
    output logic       bb,
    input  logic [4:0] ratio,
    input  logic [15:0] k,
    input  logic [2:0] band,
    input  logic [3:0] icode,
    input  logic       hold,
    input  logic       fast
);

    localparam int NV = 701;
    localparam real DV = 1.0e-3;

    real P_FREF, P_R1, P_R1F, P_C1, P_C2, P_R2, P_C3, P_LOCK, P_TUP, P_IUP_RATIO, P_DAC_GAIN,
         P_BB_OFF, P_UNIT_SIGMA, P_VC_LO, P_VC_HI;
    // the filter's modal form, set 0 (R1) and set 1 (the fast-lock switch on): mode m of set s at
    // [3*s + m]; F_V[9*s + 3*node + m] gives the nodes (v1, cp, vctrl) from the modes, F_VI[9*s
    // + 3*m + node] the modes from the nodes
    real F_MU [0:5];
    real F_BETA [0:5];
    real F_W [0:5];
    int  F_ZERO [0:5];
    real F_V [0:17];
    real F_VI [0:17];
    real P_IU [0:15];
    real P_BEND_K [0:7];
    real P_BEND_U [0:7];
    int  P_NBEND;
    real P_FT [0:8*NV-1];
    int  S_BAND, S_ICODE, S_PERIODS, S_SETTLE, S_PATTERN;
    real S_V0, S_QT, S_U, S_STEP;
    int  X_BAND [0:38];

`include "model_params.svh"

    // bench controls
    real gain_err  = 1.0;
    real dp_shift  = 0.0;
    real vco_scale = 1.0;
    real bb_noise  = 0.0;
    int  seed      = 1;
    real step_s    = 0.0;
    int  step_n    = -1;
    real kick_v    = 0.0;
    int  kick_n    = -1;
    int  bb_flip   = 0;
    real chan      = 16.0;
    real rel [0:15];
    real start_qt  = 0.0;
    real start_u   = 0.0;
    bit  go        = 1'b0;

    // state
    real T, vpre;
    real z [0:2];               // filter: its three modes (volts), of the set fset
    int  fset;                  // the modal set that z is in: 0 (R1), 1 (the fast-lock switch on)
    real phi;                   // VCO phase, cycles
    real t_now;                 // s
    real phi_target;            // divider's next edge
    int  r_pend;                // ratio for the cycle after the next edge
    int  n_cmp;                 // comparisons made
    real theta;                 // last theta (s)
    real te_last;               // last t_ref - t_phi0 (s)
    int  bb_last;
    logic [15:0] k_used;
    real vctrl_now;

    initial begin
        clk_ref = 1'b0;
        clk_div = 1'b0;
        bb      = 1'b0;
        load_params();
        for (int i = 0; i < 16; i++) rel[i] = 1.0;
        T   = 1.0 / P_FREF;
        vpre = 0.5 * (P_VC_LO + P_VC_HI);
        fset = 0;
        set_nodes(0.0, 0.0, 0.0);
    end

    function automatic real tref(input int n);
        tref = (n + 1) * T + ((step_n >= 0 && n >= step_n) ? step_s : 0.0);
    endfunction

    function automatic real fband(input int b, input real v);
        real x;
        int i;
        x = v / DV;
        if (x < 0.0) x = 0.0;
        if (x > NV - 1.001) x = NV - 1.001;
        i = $rtoi(x);
        fband = vco_scale * (P_FT[b*NV + i] + (x - i) * (P_FT[b*NV + i + 1] - P_FT[b*NV + i]));
    endfunction

    // vctrl, the voltage on C3 that the ring sees
    function automatic real vnow();
        vnow = 0.0;
        for (int m = 0; m < 3; m++) vnow += F_W[3*fset + m] * z[m];
    endfunction

    // node voltage n (0: v1 on C1, 1: cp, 2: vctrl) from the modes
    function automatic real node(input int n);
        node = 0.0;
        for (int m = 0; m < 3; m++) node += F_V[9*fset + 3*n + m] * z[m];
    endfunction

    // the modes of the set fset from node voltages
    task automatic set_nodes(input real x1, input real x2, input real x3);
        for (int m = 0; m < 3; m++)
            z[m] = F_VI[9*fset + 3*m] * x1 + F_VI[9*fset + 3*m + 1] * x2 + F_VI[9*fset + 3*m + 2] * x3;
    endtask

    // the filter's start from its total charge qt and u = v2 - v1, vctrl at cp
    task automatic start_filter(input real qt, input real u);
        real v2;
        v2 = (qt + P_C1 * u) / (P_C1 + P_C2 + P_C3);
        set_nodes(v2 - u, v2, v2);
    endtask

    // every node moved by dv (the network's charge moved to another level)
    task automatic shift(input real dv);
        set_nodes(node(0) + dv, node(1) + dv, node(2) + dv);
    endtask

    // the modal set for R1 now: set 1 while fast = 1 and the parameters carry a switched R1;
    // a change keeps the three node voltages
    task automatic use_set(input int s);
        real x1, x2, x3;
        if (s == fset) return;
        x1 = node(0); x2 = node(1); x3 = node(2);
        fset = s;
        set_nodes(x1, x2, x3);
    endtask

    // Drive current i (A, into cp) for t seconds; the VCO's phase follows at the stretch's mean
    // vctrl.
    task automatic fstep(input real i, input real t, input int b);
        real e, g, bi, integral;
        int k0;
        if (t <= 0.0) return;
        use_set((fast === 1'b1 && P_R1F > 0.0) ? 1 : 0);
        k0 = 3 * fset;
        if (hold === 1'b1) begin
            set_nodes(vpre, vpre, vpre);
            phi = phi + fband(b, vpre) * t;
        end else begin
            integral = 0.0;
            for (int m = 0; m < 3; m++) begin
                bi = F_BETA[k0 + m] * i;
                if (F_ZERO[k0 + m] != 0) begin
                    integral += F_W[k0 + m] * (z[m] * t + 0.5 * bi * t * t);
                    z[m] = z[m] + bi * t;
                end else begin
                    e = $exp(F_MU[k0 + m] * t);
                    g = (e - 1.0) / F_MU[k0 + m];
                    integral += F_W[k0 + m] * (z[m] * g + bi * (g - t) / F_MU[k0 + m]);
                    z[m] = e * z[m] + bi * g;
                end
            end
            phi = phi + fband(b, integral / t) * t;
        end
        t_now = t_now + t;
    endtask

    // Advance with current i from t_now until phi reaches phi_target or t_now reaches t_lim.
    // Returns 1 when the target was reached (t_now is then the crossing).
    task automatic seek(input real i, input real t_lim, input int b, output bit hit);
        real z0 [0:2];
        real p0, t0, dt, frac;
        int s0;
        hit = 1'b0;
        while (!hit && t_now < t_lim - 1e-18) begin
            dt = 1.0e-9;
            if (t_now + dt > t_lim) dt = t_lim - t_now;
            for (int m = 0; m < 3; m++) z0[m] = z[m];
            s0 = fset; p0 = phi; t0 = t_now;
            fstep(i, dt, b);
            if (phi >= phi_target) begin
                frac = (phi_target - p0) / (phi - p0);
                for (int m = 0; m < 3; m++) z[m] = z0[m];
                fset = s0; phi = p0; t_now = t0;
                fstep(i, frac * dt, b);
                phi = phi_target;
                hit = 1'b1;
            end
        end
    endtask

    task automatic wait_until(input real t);
        real d;
        d = t * 1.0e12 - $realtime;
        if (d > 0.0) #(d);
    endtask

    function automatic real bend_at(input int kk);
        bend_at = P_BEND_U[P_NBEND-1];
        if (kk <= P_BEND_K[0]) bend_at = P_BEND_U[0];
        else for (int j = 0; j < P_NBEND - 1; j++)
            if (kk >= P_BEND_K[j] && kk <= P_BEND_K[j+1])
                bend_at = P_BEND_U[j] + (kk - P_BEND_K[j]) * (P_BEND_U[j+1] - P_BEND_U[j])
                          / (P_BEND_K[j+1] - P_BEND_K[j]);
    endfunction

    // The divider's edge falls 1900 ps after div_fall (100 ps after the rise), and bb takes
    // bb_last bb_dly ps after bb_set (at once when bb_dly is 0): nonblocking assignments, each of
    // its own process, not of the loop's initial block, in which Verilator would make them
    // blocking (an intra-assignment delay would then stop the loop).
    event div_fall, bb_set;
    real  bb_dly;
    always @(div_fall) clk_div <= #1900 1'b0;
    always @(bb_set) begin
        if (bb_dly > 0.0) bb <= #(bb_dly) bb_last[0];
        else bb <= bb_last[0];
    end

    // The reference: rising at tref(n), falling half a period later.
    initial begin
        wait (go === 1'b1);
        for (int n = 0; ; n++) begin
            wait_until(tref(n));
            clk_ref = 1'b1;
            wait_until(tref(n) + 0.5 * T);
            clk_ref = 1'b0;
        end
    end

    // The loop, one comparison at a time.
    initial begin : loop
        real t_r, t0, tv, g, iu, rsum, late, total, mean, early, t1, tup_eff, iup, bend, nz;
        int  b, qn;
        bit  hit;
        wait (go === 1'b1);
        start_filter(start_qt, start_u);
        t_now = 0.0;
        phi = 0.0;
        // the first divider edge at the lock point; the divider's one-cycle lag puts the residue's
        // grid F of a period later, so the edge starts that much later too (no start error)
        phi_target = fband(band, vnow()) * (T - P_LOCK) + (chan - $floor(chan));
        r_pend = ratio;
        n_cmp = 0;
        forever begin
            t_r = tref(n_cmp);
            b = band;
            if (n_cmp == kick_n) shift(kick_v);
            seek(0.0, t_r, b, hit);
            iu = P_IU[icode];
            iup = P_IUP_RATIO * 16.0 * iu;
            tup_eff = P_LOCK / P_IUP_RATIO;
            if (hit) begin
                // phi0 before the reference
                t0 = t_now;
                wait_until(t0);
                clk_div = 1'b1;
                k_used = k;
                #100;
                -> div_fall;
                tv = 1.0 / fband(b, vnow());
                g  = P_DAC_GAIN * gain_err;
                rsum = 0.0;
                for (int i = 0; i < 16; i++) rsum += rel[i];
                total = 0.0; late = 0.0; qn = 0;
                for (int i = 0; i < 16; i++) begin
                    total += iu * rel[i] * 16.0 / rsum;
                    if (k_used[i]) begin late += iu * rel[i] * 16.0 / rsum; qn++; end
                end
                mean = total / 16.0;
                bend = (qn > 0) ? bend_at(qn) : 0.0;
                early = total - late - bend * mean / g;
                t1 = t0 + g * tv;
                if (t1 < t_r) begin
                    fstep(-early, t1 - t0, b);
                    fstep(-total, t_r - t1, b);
                end else begin
                    // phi1 after the reference: the units on phi1 conduct nothing
                    fstep(-early, t_r - t0, b);
                end
                theta = t_r - phi / (chan * P_FREF);
                // up until Tup' after the later of the reference and phi1 (t0 + Tv)
                fstep(iup, ((t0 + tv > t_r) ? t0 + tv - t_r : 0.0) + tup_eff, b);
            end else begin
                // the reference first (or a comparison still running): up until phi1 + Tup'
                theta = t_r - phi / (chan * P_FREF);
                seek(iup, 1.0, b, hit);
                t0 = t_now;
                wait_until(t0);
                clk_div = 1'b1;
                k_used = k;
                #100;
                -> div_fall;
                tv = 1.0 / fband(b, vnow());
                fstep(iup, tv + tup_eff, b);
            end
            te_last = t_r - t0;
            nz = 0.0;
            if (bb_noise > 0.0) nz = bb_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
            bb_last = (te_last + nz < P_LOCK + P_BB_OFF + dp_shift) ? 1 : 0;
            if (bb_flip > 0) bb_last = ((n_cmp / bb_flip) % 2 == 0) ? 1 : 0;
            bb_dly = ((t_r + 50e-12) * 1.0e12 > $realtime) ? (t_r + 50e-12) * 1.0e12 - $realtime : 0.0;
            -> bb_set;
            vctrl_now = vnow();
            // the divider: the cycle from this edge takes the ratio presented after the last one
            phi_target = phi_target + r_pend;
            r_pend = ratio;
            n_cmp++;
        end
    end

endmodule
