`timescale 1ps/1fs
// loop_model: a real-number model of deltatile's analog loop, for the logic bench. It drives the
// logic's inputs (clk_ref, clk_div = phi0, bb) and takes its outputs (ratio, k, band, icode,
// hold, fast), so the logic's loops close around it.
//
// The equations are those of the phase-domain model (model/pll.py), on its parameters at the
// typical corner (model/params_tt.json, through benches/logic/model_params.py). The model runs
// as one process of events in time order: the reference's edges, the divider's edges (found on
// the VCO's phase), the pfd's set and reset and the pump's changes; between two events the pump's
// current is constant, so the filter and the VCO's phase move in closed form (no fixed step):
//   VCO      in band b the ring runs at f_b(v) (the model's tuning curve, tabulated at 1 mV and
//            interpolated), times vco_scale (1; a bench case scales it); its phase phi (in VCO
//            cycles) integrates f over each stretch between two events at the stretch's mean
//            control voltage (pll.simulate's rule), phi = phi_s + f_b(mean vctrl) t.
//   divider  the mmd and its retimer, edge by edge, on phi alone: phi0 rises when phi reaches
//            the divider's count p_next (an integer number of VCO periods after the last edge;
//            the crossing's time is solved on the stretch's closed form by Newton's method, to
//            1e-9 of a VCO period, and the phase is never set back to the count), and the next
//            count is p_next + L, L the cycle length that the mmd took during the cycle before.
//            The mmd takes its ratio bits at fixed VCO periods before the edge E at which its
//            cell 0 ends a cycle, for the cycle after it (the mmd cell's notes, spice/mmd.sp,
//            Ratio-taking points): ratio[4:3] at E - 7 Tv, ratio[2] at E - 3 Tv, ratio[1:0] at
//            E - 1 Tv; phi0 is div retimed to the VCO's next rising edge (div rises Tv/2 after E,
//            spice/retime.sp), E + Tv, so the mmd's points lie where phi passes p_next - 8,
//            p_next - 4 and p_next - 2: the model times each where a step's phase passes it (on
//            the straight line through the step's two phases) and takes each bit at the edge as
//            the ratio stood at its point (the ratio's last two changes kept: exact for one
//            change in the window; the bits' two gate delays left out), and L = 16 + 8 r3 + 4 r2
//            + 2 r1 + r0 with ratio[4] = 1, 8 + 4 r2 + 2 r1 + r0 with ratio[4] = 0 (the mmd's
//            two modes; a ratio under 8 reads as 8 more). The logic changes its ratio on phi0's
//            rising edge (frac_acc), after the taking points of the cycle that edge ends and
//            before those of the next, so the ratio presented after edge m sets the cycle from
//            edge m+1 to m+2 (K_LAG = 1); a change between a cycle's first taking point and its
//            edge is counted (n_ratio_late: the mmd may take a mixed word; only a reset makes
//            one). phi0 is high one VCO period (1 / f_b at the edge: the retimer's flops pass
//            div's pulse of one period, 1.02 to 1.07 Tv wide at vdd/2 in spice/retime.sp's
//            runs), phi1 is phi0 one period later.
//   pfd      the pfd cell's three flops (xschem/cells/pfd.sch, Function, Reset and Blanking):
//            up is set by the reference's rising edge, q0 by phi0's, q1 by phi1's, each only if
//            clear (an edge on a set flop changes nothing: a second phi0 before the reference,
//            or a second reference edge before phi1); the reset comes Tup' after the later of up
//            and q1 (it waits for both) and clears all three; an edge less than BLANK_UP (the
//            reference) or BLANK_Q (phi0, phi1) after up's clear (Tup after the later of up and
//            q1, the charge bench's up pulse P_TUP) is lost, as the reset and the delay chain's
//            nad leave the flops blind for 470 to 550 ps after the reset's rise; the small
//            charge of an edge that sets its flop for one clear there is left out (as in
//            pll.segments). A set flop holds (at tt more than 100 ns with its clock high: the
//            cell's Flop paragraph), so the model never clears one by leakage.
//   pump     the model's charge box (pll.charge_box), now from the flops: sixteen unit currents
//            Iu(icode) x rel_i (rel: equal, or drawn with the measured unit spread, normalised
//            to mean 1), unit i on phi1 when k[i] (k taken at the phi0 edge that sets q0); while
//            q0 is set and up is not (dn0) the units on phi0 conduct, less bend(k) Iu Tv / g over
//            the stretch, and from g Tv after phi0 (g = dac_gain x gain_err; gain_err = 1, the
//            trim cases set 0.8, 1.1 or 1.2; Tv = 1 / f_b at phi0) all sixteen; while up is set the
//            up source Iup = iup_ratio x 16 Iu alone (dn0 is low), until the reset. Tup' = lock_s
//            / iup_ratio, the up pulse that carries the fixed charge. In one comparison of the
//            lock this is pll.segments' box to the last term: phi1 before the reference, after it
//            (the units on phi1 conduct nothing, up runs to phi1 + Tup'), or the reference first
//            (no down unit, up to phi1 + Tup'); out of lock the same flops make the detector's
//            frequency action (a down current from phi0 to a late reference, an up current from
//            the reference to a late phi1), and a lost edge is a slip.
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
//   bb       at each reference edge: 1 when q0 is clear, or set less than lock_s + bb_offset_s
//            + dp_shift before it (the replica's decision point; the bench's dp_shift moves it),
//            plus a comparator noise of bb_noise seconds rms (0 unless a case sets it, seeded);
//            it changes 50 ps after the edge. The replica's delayed fall after a reset is left
//            out (in lock the reset comes some 2.7 ns before the next reference edge).
// The logic's outputs are read where the core would take them: band, hold and fast 1 ps after
// the reference's falling edge (the logic's registers change on it: where none of them moved and
// no divider edge can come first, the model waits there and reads them without a step) and at
// each phi0 edge, icode where a flop sets (the units at q0, the up source at up); k at the phi0
// edge that sets q0 (k changes on the reference's falling edge, while no unit conducts); the
// ratio at the mmd's taking points.
// The reference: edge n at (n + 1) T, plus step_s from edge step_n on (a phase step).
// theta_n (recorded at each reference edge) is t_ref - phi / fc, the delay of the VCO's edges
// against the ideal grid of the channel fc = chan x fref (the bench sets chan), as in the model.
// Diagnostics (read by the bench's cases): n_div (phi0 edges), n_lost (edges of the three inputs
// lost in the blanking), n_extra (phi0 edges on a set q0), n_extra_ref (reference edges on a set
// up), n_ratio_late (ratio changes inside a cycle's taking points), n_take_late and n_edge_late
// (a cycle whose taking points were not all timed or saw two changes of the ratio, a phi0 edge
// driven after its time: the model's reading between its events missed; the bench checks both
// 0 in every case).
//
// Bench controls (variables, set by hierarchical assignment): gain_err, dp_shift, vco_scale,
// bb_noise, seed, step_s, step_n, bb_flip (> 0: bb is forced to 1 for bb_flip comparisons, then
// to 0 for as many, and so on, whatever the phase: a bb whose count no window of lock_det finds
// quiet twice in a row at 384), kick_v / kick_n (every node of the filter moved by kick_v at
// reference edge kick_n), chan, rel[0:15] (unit currents), start_qt / start_u (the filter's
// start: its total charge C1 v1 + C2 v2 + C3 v3 and v2 - v1, with vctrl starting at cp; 0 and
// 0: every node at 0 V), go (the model starts when go rises). vco_scale is taken where the loop
// reads the logic's outputs (vco_use below), as band is: a stretch planned at one speed is run at
// it, and a change made while the loop waits for a falling edge is taken there and the next events
// planned at the new speed (a divider edge planned ahead is never left stale by it). The others
// set the reference's edges (step_s, step_n: the bench changes them just after a falling edge,
// before either process has taken the next edge's time) or act at the next comparison, so none
// moves an event that the loop has planned.
// The logic bench's five cold starts build this file in Verilator too: delays are computed
// (wait_until), and the delayed outputs (phi0's fall, bb) are nonblocking assignments of their
// own processes, not of the loop's initial block, in which Verilator would make them blocking
// (an intra-assignment delay would then stop the loop).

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

    // The pfd's blindness after a reset, from up's clear (the model's Tup after the later of up
    // and q1): the pfd cell's Blanking paragraph at tt (benches/dev/pfd_window.tcl, schematic,
    // 2026-12-22 11:22 to 11:43 UTC): the last edge lost and the first taken after the reset's
    // rise at 486.2 and 506.2 ps for up, 475.6 and 485.6 ps for q0 (q1 taken as q0), and up
    // clears some 23 ps after the reset rises (the cell's Reset paragraph: 22.9 ps at tt); so the
    // midpoints, 496.2 and 480.6 ps after the rise, less 23 ps.
    localparam real BLANK_UP = 473.0e-12;
    localparam real BLANK_Q  = 458.0e-12;
    // the logic's registers change on the reference's falling edge; the model reads them this
    // long after it
    localparam real RD_S     = 1.0e-12;

    // bench controls
    real gain_err  = 1.0;
    real dp_shift  = 0.0;
    real vco_scale = 1.0;
    // vco_scale as the loop uses it: taken where the loop reads the logic's outputs (the
    // reference's falling edge, each divider edge), so that every stretch the loop plans (a
    // divider edge found on it, or none before the falling edge) runs at one speed; a change
    // the bench makes while the loop waits for the falling edge is taken there, after the
    // stretch up to it at the old speed, and the loop plans its next events at the new one
    real vco_use   = 1.0;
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
    int  n_cmp;                 // reference edges passed
    real theta;                 // last theta (s)
    real te_last;               // last t_ref - t_phi0 (s) of a comparison (negative: the reference first)
    int  bb_last;
    logic [15:0] k_used;
    real vctrl_now;
    // a step tried (try_step) and not yet taken: the modes after it, its phase, vctrl at its end
    real zn [0:2];
    real dph_n, vend_n;
    logic hold_m, fast_m;       // hold and fast as the loop read them last (its steps use these)
    // the divider: the count of the next phi0 edge, the bits taken for the cycle after it
    real p_next;
    logic [4:0] r_take, r_at;   // the bits the mmd took for the cycle from the next edge
    real t_tk [0:2];            // the times (ps) of the next edge's three taking points
    int  n_tk;                  // how many of them the phase has passed
    // the ratio's last two changes (ps) and its value before the last (the mmd's taking points
    // are read from them at the edge)
    real t_ratio_chg = -1.0, t_ratio_chg2 = -1.0;
    real t_go;                  // the model's start (ps)
    logic [4:0] r_prev = 5'd0, r_cur = 5'd0;
    // the pfd: its flops, their set times, the reset pending, the blanking
    bit  up_s, q0_s, q1_s, late_on, rst_pend, ph1_pend;
    real t_up, t_q0, t_q1, t_late, t_clear, t_ph1, t_blank_r, t_blank_q;
    // the pump's currents: the units' (set at q0) and the up source's (set at up)
    real i_total, i_early, i_up;
    // diagnostics
    int  n_div = 0, n_lost = 0, n_extra = 0, n_ratio_late = 0, n_take_late = 0, n_edge_late = 0,
         n_extra_ref = 0;

    always @(ratio) begin
        t_ratio_chg2 = t_ratio_chg;
        t_ratio_chg = $realtime;
        r_prev = r_cur;
        r_cur = ratio;
    end

    // the ratio the mmd sees at time t (ps), from the last two changes: exact with at most one
    // change after t (the logic changes it on phi0's edge, so within a cycle only a reset adds one)
    function logic [4:0] ratio_at(input real t);
        ratio_at = (t >= t_ratio_chg) ? ratio : r_prev;
    endfunction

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

    function real tref(input int n);
        tref = (n + 1) * T + ((step_n >= 0 && n >= step_n) ? step_s : 0.0);
    endfunction

    function real fband(input int b, input real v);
        real x;
        int i;
        x = v / DV;
        if (x < 0.0) x = 0.0;
        if (x > NV - 1.001) x = NV - 1.001;
        i = $rtoi(x);
        fband = vco_use * (P_FT[b*NV + i] + (x - i) * (P_FT[b*NV + i + 1] - P_FT[b*NV + i]));
    endfunction

    // vctrl, the voltage on C3 that the ring sees
    function real vnow();
        vnow = 0.0;
        for (int m = 0; m < 3; m++) vnow += F_W[3*fset + m] * z[m];
    endfunction

    // the ring's frequency now in band b (at the preset while hold = 1)
    function real fnow(input int b);
        fnow = fband(b, (hold_m === 1'b1) ? vpre : vnow());
    endfunction

    // node voltage n (0: v1 on C1, 1: cp, 2: vctrl) from the modes
    function real node(input int n);
        node = 0.0;
        for (int m = 0; m < 3; m++) node += F_V[9*fset + 3*n + m] * z[m];
    endfunction

    // the modes of the set fset from node voltages
    task set_nodes(input real x1, input real x2, input real x3);
        for (int m = 0; m < 3; m++)
            z[m] = F_VI[9*fset + 3*m] * x1 + F_VI[9*fset + 3*m + 1] * x2 + F_VI[9*fset + 3*m + 2] * x3;
    endtask

    // the filter's start from its total charge qt and u = v2 - v1, vctrl at cp
    task start_filter(input real qt, input real u);
        real v2;
        v2 = (qt + P_C1 * u) / (P_C1 + P_C2 + P_C3);
        set_nodes(v2 - u, v2, v2);
    endtask

    // every node moved by dv (the network's charge moved to another level)
    task shift(input real dv);
        set_nodes(node(0) + dv, node(1) + dv, node(2) + dv);
    endtask

    // the modal set for R1 now: set 1 while fast = 1 and the parameters carry a switched R1;
    // a change keeps the three node voltages
    task use_set(input int s);
        real x1, x2, x3;
        if (s == fset) return;
        x1 = node(0); x2 = node(1); x3 = node(2);
        fset = s;
        set_nodes(x1, x2, x3);
    endtask

    // Try current i (A, into cp) for t seconds from now in band b, with hold_m and fast_m (hold
    // and fast as the loop took them last): zn (the modes after it), dph_n (the VCO's phase
    // gained, at the stretch's mean vctrl) and vend_n (vctrl at its end); the state itself is
    // left as it is (take_step takes the step).
    task try_step(input real i, input real t, input int b);
        real e, g, bi, integral;
        int k0;
        use_set((fast_m === 1'b1 && P_R1F > 0.0) ? 1 : 0);
        k0 = 3 * fset;
        if (t <= 0.0) begin
            for (int m = 0; m < 3; m++) zn[m] = z[m];
            dph_n = 0.0;
            vend_n = vnow();
        end else if (hold_m === 1'b1) begin
            for (int m = 0; m < 3; m++)
                zn[m] = (F_VI[9*fset + 3*m] + F_VI[9*fset + 3*m + 1] + F_VI[9*fset + 3*m + 2]) * vpre;
            dph_n = fband(b, vpre) * t;
            vend_n = vpre;
        end else begin
            integral = 0.0;
            vend_n = 0.0;
            for (int m = 0; m < 3; m++) begin
                bi = F_BETA[k0 + m] * i;
                if (F_ZERO[k0 + m] != 0) begin
                    integral += F_W[k0 + m] * (z[m] * t + 0.5 * bi * t * t);
                    zn[m] = z[m] + bi * t;
                end else begin
                    e = $exp(F_MU[k0 + m] * t);
                    g = (e - 1.0) / F_MU[k0 + m];
                    integral += F_W[k0 + m] * (z[m] * g + bi * (g - t) / F_MU[k0 + m]);
                    zn[m] = e * z[m] + bi * g;
                end
                vend_n += F_W[k0 + m] * zn[m];
            end
            dph_n = fband(b, integral / t) * t;
        end
    endtask

    // take the step last tried, of t seconds; the mmd's taking points that the phase passes in it
    // (p_next - 8, - 4, - 2) get their times, on the straight line through the step's phases
    task take_step(input real t);
        real p0, pk;
        for (int m = 0; m < 3; m++) z[m] = zn[m];
        p0 = phi;
        phi = phi + dph_n;
        while (n_tk < 3 && phi >= p_next - ((n_tk == 0) ? 8.0 : (n_tk == 1) ? 4.0 : 2.0)) begin
            pk = p_next - ((n_tk == 0) ? 8.0 : (n_tk == 1) ? 4.0 : 2.0) - p0;
            t_tk[n_tk] = (t_now + ((pk > 0.0 && dph_n > 0.0) ? pk / dph_n * t : 0.0)) * 1.0e12;
            n_tk++;
        end
        t_now = t_now + t;
    endtask

    // Drive current i (A, into cp) for t seconds; the VCO's phase follows at the stretch's mean
    // vctrl.
    task fstep(input real i, input real t, input int b);
        if (t <= 0.0) return;
        hold_m = hold;
        fast_m = fast;
        try_step(i, t, b);
        take_step(t);
    endtask

    // The time tx (from now, within tmax) at which the VCO has gained dphi cycles under current i,
    // phmax being the phase gained over tmax (>= dphi): Newton's method on the stretch's closed
    // form, from the straight line's guess, to 1e-9 of a cycle; the step to tx is left tried.
    task seek_edge(input real i, input real tmax, input real dphi, input real phmax, input int b,
                         output real tx);
        real t, fd;
        bit  done;
        t = (phmax > 0.0) ? tmax * dphi / phmax : tmax;
        done = 1'b0;
        for (int it = 0; it < 12 && !done; it++) begin
            try_step(i, t, b);
            if (dph_n - dphi < 1.0e-9 && dph_n - dphi > -1.0e-9) done = 1'b1;
            else begin
                fd = (hold_m === 1'b1) ? fband(b, vpre) : fband(b, vend_n);
                t = t - (dph_n - dphi) / fd;
                if (t > tmax) t = tmax;
                if (t < 0.0) t = 0.0;
            end
        end
        if (!done) try_step(i, t, b);
        tx = t;
    endtask

    // wait until time t (s): wait_until for the reference's process, wait_loop (static, the
    // cheaper in Icarus) for the loop's alone
    task automatic wait_until(input real t);
        real d;
        d = t * 1.0e12 - $realtime;
        if (d > 0.0) #(d);
    endtask
    task wait_loop(input real t);
        real d;
        d = t * 1.0e12 - $realtime;
        if (d > 0.0) #(d);
    endtask

    function real bend_at(input int kk);
        bend_at = P_BEND_U[P_NBEND-1];
        if (kk <= P_BEND_K[0]) bend_at = P_BEND_U[0];
        else for (int j = 0; j < P_NBEND - 1; j++)
            if (kk >= P_BEND_K[j] && kk <= P_BEND_K[j+1])
                bend_at = P_BEND_U[j] + (kk - P_BEND_K[j]) * (P_BEND_U[j+1] - P_BEND_U[j])
                          / (P_BEND_K[j+1] - P_BEND_K[j]);
    endfunction

    // the pump's current from the flops: up alone while up is set (dn0 low); else, with q0 set,
    // the units on phi0 (less the bend) and from g Tv after phi0 all sixteen; else none
    function real pump_i();
        pump_i = up_s ? i_up : (q0_s ? (late_on ? -i_total : -i_early) : 0.0);
    endfunction

    // phi0 falls one VCO period (div_w ps) after div_rise, and bb takes bb_last bb_dly ps after
    // bb_set (at once when bb_dly is 0): nonblocking assignments, each of its own process
    event div_rise, bb_set;
    real  div_w, bb_dly;
    always @(div_rise) clk_div <= #(div_w) 1'b0;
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

    // The loop: its events in time order.
    localparam int EV_REF = 0, EV_FALL = 1, EV_PHI1 = 2, EV_LATE = 3, EV_CLEAR = 4;
    initial begin : loop
        real t_ev, t_f, t_s, t_x, tv, g, rsum, late, mean, bend, nz, tup_eff, i_now;
        int  ev, b, qn, n_fall, lcyc;
        wait (go === 1'b1);
        start_filter(start_qt, start_u);
        vco_use = vco_scale;
        t_now = 0.0;
        phi = 0.0;
        b = band;
        hold_m = hold;
        fast_m = fast;
        tup_eff = P_LOCK / P_IUP_RATIO;
        // the first divider edge at the lock point; the divider's one-cycle lag puts the residue's
        // grid F of a period later, so the edge starts that much later too (no start error)
        p_next = fband(b, vnow()) * (T - P_LOCK) + (chan - $floor(chan));
        // the mmd starts on the bits of the channel's N (as the loop bench's deck starts it,
        // loopdeck::mmd_ic): a taking point that the phase had passed before the start reads them
        // (the logic's ratio before its first phi0 edge is its reset value, 16, in Icarus, and 0
        // in the two-state build until that edge: the same bits for N = 16 either way)
        r_take = 5'($rtoi($floor(chan)));
        r_prev = r_take;
        r_cur = ratio;
        t_ratio_chg = $realtime;
        t_ratio_chg2 = -1.0;
        t_go = $realtime;
        n_tk = 0;
        up_s = 1'b0; q0_s = 1'b0; q1_s = 1'b0; late_on = 1'b0; rst_pend = 1'b0; ph1_pend = 1'b0;
        t_blank_r = -1.0; t_blank_q = -1.0;
        i_total = 0.0; i_early = 0.0; i_up = 0.0;
        i_now = 0.0;
        n_cmp = 0;
        n_fall = 0;
        forever begin
            // the next event of time: the reference's edges, phi1, the units on phi1, the reset
            t_ev = tref(n_cmp); ev = EV_REF;
            t_f = tref(n_fall) + 0.5 * T + RD_S;
            if (t_f < t_ev) begin t_ev = t_f; ev = EV_FALL; end
            if (ph1_pend && t_ph1 < t_ev) begin t_ev = t_ph1; ev = EV_PHI1; end
            if (q0_s && !up_s && !late_on && t_late < t_ev) begin t_ev = t_late; ev = EV_LATE; end
            if (rst_pend && t_clear < t_ev) begin t_ev = t_clear; ev = EV_CLEAR; end
            if (t_ev < t_now) t_ev = t_now;
            // phi1 sets q1 (and may schedule the reset): no change of current, no step
            if (ev == EV_PHI1) begin
                ph1_pend = 1'b0;
                if (t_ev < t_blank_q || rst_pend) n_lost++;
                else if (!q1_s) begin
                    q1_s = 1'b1;
                    t_q1 = t_ev;
                    if (up_s) begin
                        rst_pend = 1'b1;
                        t_clear = ((t_q1 > t_up) ? t_q1 : t_up) + tup_eff;
                    end
                end
                continue;
            end
            // the reference's falling edge, the logic's outputs read: no step while band, hold
            // and fast stay and no divider edge can come before it (a frequency 25 % above the
            // last event's and a period to spare: the pump moves vctrl far less in one stretch)
            if (ev == EV_FALL && phi + fnow(b) * (t_ev - t_now) * 1.25 + 1.0 < p_next) begin
                wait_loop(t_ev);
                if (band == b[2:0] && hold === hold_m && fast === fast_m && vco_scale == vco_use) begin
                    n_fall++;
                    continue;
                end
            end
            try_step(i_now, t_ev - t_now, b);
            if (phi + dph_n >= p_next) begin
                // the divider's edge comes first: phi0 rises where the phase reaches the count
                seek_edge(i_now, t_ev - t_now, p_next - phi, dph_n, b, t_x);
                take_step(t_x);
                wait_loop(t_now);
                if ($realtime > t_now * 1.0e12 + 0.01) n_edge_late++;
                b = band;
                hold_m = hold;
                fast_m = fast;
                vco_use = vco_scale;
                tv = 1.0 / fnow(b);
                // the mmd's bits for the cycle from this edge, each as the ratio stood at its
                // taking point (take_step's times)
                if (n_tk < 3) n_take_late++;
                else if (t_ratio_chg < t_tk[0]) r_take = ratio;
                else begin
                    if (t_tk[0] >= t_go) n_ratio_late++;
                    if (t_ratio_chg2 >= t_tk[0]) n_take_late++;
                    r_at = ratio_at(t_tk[0]);
                    r_take[4:3] = r_at[4:3];
                    r_at = ratio_at(t_tk[1]);
                    r_take[2] = r_at[2];
                    r_at = ratio_at(t_tk[2]);
                    r_take[1:0] = r_at[1:0];
                end
                n_tk = 0;
                clk_div = 1'b1;
                div_w = tv * 1.0e12;
                -> div_rise;
                n_div++;
                t_ph1 = t_now + tv;
                ph1_pend = 1'b1;
                // the pfd's q0
                if (t_now < t_blank_q || rst_pend) n_lost++;
                else if (q0_s) n_extra++;
                else begin
                    q0_s = 1'b1;
                    t_q0 = t_now;
                    k_used = k;
                    g = P_DAC_GAIN * gain_err;
                    rsum = 0.0;
                    for (int i = 0; i < 16; i++) rsum += rel[i];
                    i_total = 0.0; late = 0.0; qn = 0;
                    for (int i = 0; i < 16; i++) begin
                        i_total += P_IU[icode] * rel[i] * 16.0 / rsum;
                        if (k_used[i]) begin late += P_IU[icode] * rel[i] * 16.0 / rsum; qn++; end
                    end
                    mean = i_total / 16.0;
                    bend = (qn > 0) ? bend_at(qn) : 0.0;
                    i_early = i_total - late - bend * mean / g;
                    t_late = t_now + g * tv;
                    late_on = 1'b0;
                    // the reference came first: this is its comparison's phi0
                    if (up_s) te_last = t_up - t_now;
                end
                // the mmd: the cycle from this edge (its two modes: ratio[4] = 0 divides by 8 to 15)
                lcyc = r_take[4] ? 16 + r_take[3:0] : 8 + r_take[2:0];
                p_next = p_next + lcyc;
            end else begin
                take_step(t_ev - t_now);
                case (ev)
                EV_REF: begin
                    if (n_cmp == kick_n) shift(kick_v);
                    theta = t_now - phi / (chan * P_FREF);
                    vctrl_now = vnow();
                    // bb, from q0 and the replica's decision point
                    nz = 0.0;
                    if (bb_noise > 0.0) nz = bb_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
                    if (q0_s) te_last = t_now - t_q0;
                    bb_last = (!q0_s || t_now - t_q0 + nz < P_LOCK + P_BB_OFF + dp_shift) ? 1 : 0;
                    if (bb_flip > 0) bb_last = ((n_cmp / bb_flip) % 2 == 0) ? 1 : 0;
                    bb_dly = ((t_now + 50e-12) * 1.0e12 > $realtime) ? (t_now + 50e-12) * 1.0e12 - $realtime : 0.0;
                    -> bb_set;
                    // the pfd's up
                    if (t_now < t_blank_r) n_lost++;
                    else if (up_s) n_extra_ref++;
                    else begin
                        up_s = 1'b1;
                        t_up = t_now;
                        i_up = P_IUP_RATIO * 16.0 * P_IU[icode];
                        if (q1_s) begin
                            rst_pend = 1'b1;
                            t_clear = ((t_q1 > t_up) ? t_q1 : t_up) + tup_eff;
                        end
                    end
                    n_cmp++;
                end
                EV_FALL: begin
                    wait_loop(t_now);
                    b = band;
                    hold_m = hold;
                    fast_m = fast;
                    vco_use = vco_scale;
                    n_fall++;
                end
                EV_LATE: late_on = 1'b1;
                EV_CLEAR: begin
                    // up's clear, Tup after the later of up and q1; then the blanking
                    t_blank_r = t_now - tup_eff + P_TUP + BLANK_UP;
                    t_blank_q = t_now - tup_eff + P_TUP + BLANK_Q;
                    up_s = 1'b0; q0_s = 1'b0; q1_s = 1'b0; late_on = 1'b0; rst_pend = 1'b0;
                end
                default: ;
                endcase
            end
            i_now = pump_i();
        end
    end

endmodule
