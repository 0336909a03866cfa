`timescale 1ps/1fs
// cdc_capture, the logic bench's behavioural model: the same module name, parameters and ports
// as rtl/cdc_capture.sv (the capture registers of one clock-domain crossing: a bank of W flops on
// clk's rising or falling edge, an enable, an asynchronous reset to RST), which the bench compiles
// in its place (benches/logic.tcl; every other user of the logic compiles the product's file).
// In a zero-delay simulation a flop takes exactly the value its input had before the edge, so a
// word that changes at the edge is never seen torn: a plain register in place of a handshake
// would pass a check of whole words. This model gives each capture what a real flop may give.
//
// The window: a capture is "near" when a bit of d changed less than T_SU before the edge (setup)
// or changes at most T_H after it (hold); bits that change within T_SU of each other count as one
// word settling, whose window runs from its last change. T_SU = T_H = 40 ps: the flops that synthesis makes of
// these registers (DFFHQNx1_ASAP7_75t_R and its falling-edge twin, the flow's RVT cells) need a
// setup of up to 34.2 ps and a hold of up to 37.6 ps at the slow Liberty corner
// (asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib, clock and data slews up to 80 ps, four times the SDC's
// clock transition of 20 ps; the typical corner's are smaller), taken up to 40 ps each; an input
// that moves inside that window may leave the flop metastable, and what the reader sees is the
// value it resolves to.
// The draw: at a near capture each bit that changed in the window is taken old or new by a
// seeded draw (xorshift32, one sequence an instance, seeded from the instance's hierarchical name
// and +cdc_seed=N, 0 when not given): a model of metastability's outcome, which is one of the two
// values, not which one. A bit whose change comes within T_H after the edge is the flop resolving
// late: the model changes q to the new value at the moment of the change when the draw says new
// (old: q keeps what the edge took). Bits that did not change in the window are taken as they
// are. With en = 0 the flop keeps its value (its input mux selects q) and nothing is drawn.
//
// Counters, read by the bench (tb_logic.sv) by hierarchical name: n_cap captures (edges with
// en = 1), n_near near captures (a draw made: setup side or late), n_late of them on the hold
// side, n_torn near captures whose word was neither the whole old word nor the whole new one
// (some bits of each), n_kept near captures whose draw gave the old value in every bit drawn;
// t_near the time of the last near capture (ps).

module cdc_capture #(
    parameter int           W    = 1,
    parameter logic [W-1:0] RST  = '0,
    parameter bit           FALL = 1'b0
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         en,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);

    localparam real T_SU = 40.0;   // ps, the setup side of the window
    localparam real T_H  = 40.0;   // ps, the hold side

    int unsigned  state;
    int           n_cap = 0, n_near = 0, n_late = 0, n_torn = 0, n_kept = 0;
    realtime      t_near = -1.0e9;
    // d's changes: d as last seen, the time of its last change, the bits that changed within
    // T_SU of each other up to then (m_win: a word settling; its window runs from its last
    // change) and their values before they changed (w_old)
    logic [W-1:0] d_was, m_win, w_old;
    realtime      t_last = -1.0e9;
    // the last capture: its time, whether it took d (en), what it took (q's value from it), the
    // bits drawn in it with their old and new values, and whether it was counted near and torn
    realtime      t_cap = -1.0e9;
    bit           cap_en = 1'b0, cap_near = 1'b0, cap_torn = 1'b0;
    logic [W-1:0] taken, cap_mask, cap_old, cap_new;
    event         upd;             // taken changed: q follows (one driver of q)

    function automatic int unsigned next_draw();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state;
    endfunction

    // W draws of one bit each (1: the old value)
    function automatic logic [W-1:0] draw_bits();
        logic [W-1:0] r;
        for (int i = 0; i < W; i += 32) r = (r << 32) | W'(next_draw());
        return r;
    endfunction

    // the capture's drawn bits neither all old nor all new: counted once a capture
    function automatic void judge();
        if (!cap_torn && (taken & cap_mask) != cap_old && (taken & cap_mask) != cap_new) begin
            cap_torn = 1'b1;
            n_torn++;
        end
    endfunction

    initial begin
        string name;
        int unsigned h, s;
        name = $sformatf("%m");
        h = 32'h811c9dc5;                       // FNV-1a over the instance's name
        for (int i = 0; i < name.len(); i++) h = (h ^ 32'(name[i])) * 32'h01000193;
        s = 0;
        if (!$value$plusargs("cdc_seed=%d", s)) s = 0;
        state = h ^ (s * 32'h9e3779b9);
        if (state == 0) state = 32'h2545f491;
        d_was = d;
        m_win = '0;
        w_old = '0;
        taken = RST;
        cap_mask = '0; cap_old = '0; cap_new = '0;
    end

    // A change of d. Bits that change within T_H after a capture that took d (en) are the flop
    // resolving late: each new (q changes now) or old (q keeps what the edge took) by the draw.
    // A word with an unknown bit is not drawn.
    always @(d) begin
        logic [W-1:0] chg, rb;
        if (d !== d_was) begin
            if ((^d) !== 1'bx && (^d_was) !== 1'bx) begin
                chg = d ^ d_was;
                if ($realtime - t_last < T_SU) begin
                    w_old = (w_old & m_win) | (d_was & ~m_win);
                    m_win = m_win | chg;
                end else begin
                    w_old = d_was;
                    m_win = chg;
                end
                t_last = $realtime;
                if (rst_n === 1'b1 && cap_en && $realtime - t_cap <= T_H) begin
                    rb = ~draw_bits() & chg;        // the bits that resolve to the new value
                    cap_old = (cap_old & ~chg) | (d_was & chg);
                    cap_new = (cap_new & ~chg) | (d & chg);
                    cap_mask = cap_mask | chg;
                    if (!cap_near) begin
                        cap_near = 1'b1;
                        n_near++;
                        n_late++;
                        t_near = t_cap;
                    end
                    if (rb != '0) begin
                        taken = (taken & ~rb) | (d & rb);
                        -> upd;
                    end
                    judge();
                end
            end else begin
                m_win = '0;
                t_last = -1.0e9;
            end
            d_was = d;
        end
    end

    // A capture at this edge: d, but for the bits still in their window (changed less than T_SU
    // ago), each old or new by the draw.
    task automatic capture();
        logic [W-1:0] v, m, rb;
        m = ($realtime - t_last < T_SU && (^d) !== 1'bx) ? (m_win & (w_old ^ d)) : '0;
        v = d;
        cap_mask = m;
        cap_old = w_old & m;
        cap_new = d & m;
        cap_near = 1'b0;
        cap_torn = 1'b0;
        if (m != '0) begin
            rb = draw_bits() & m;                // the bits that keep the old value
            v = (d & ~rb) | (w_old & rb);
            cap_near = 1'b1;
            n_near++;
            t_near = $realtime;
            if ((v & m) == cap_old) n_kept++;
        end
        n_cap++;
        t_cap = $realtime;
        cap_en = 1'b1;
        taken = v;
        -> upd;
        if (m != '0) judge();
    endtask

    if (FALL) begin : g_fall
        always @(negedge clk or negedge rst_n) begin
            if (rst_n !== 1'b1) begin taken = RST; cap_en = 1'b0; -> upd; end
            else if (en) capture();
            else cap_en = 1'b0;
        end
    end else begin : g_rise
        always @(posedge clk or negedge rst_n) begin
            if (rst_n !== 1'b1) begin taken = RST; cap_en = 1'b0; -> upd; end
            else if (en) capture();
            else cap_en = 1'b0;
        end
    end

    // q, from one process: what the last capture took (or the reset value), at the end of the
    // time step as a flop's output (other registers at the same edge read q's value before it)
    always @(upd) q <= taken;

endmodule
