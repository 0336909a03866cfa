`timescale 1ps/1ps
// tb_phase_slip: the trim's dither phase across phi0 edges that are missed, doubled or torn.
// dac_trim (en = run = 1 from reset, its dither running) hands its phase to frac_acc through two
// registers at phi0's rising edge, as deltatile_ctrl's phase_d (the capture) and phase_q (the
// second stage) do; frac_acc adds the difference from the phase it took before and hands back the
// one it took (phi) beside the residue.
// Driven by tests/test_dac_trim.py, +n=N (the channel's N: 22, the second-order dither, or 16,
// the first order).
//
// Clocks: clk_ref at 250 MHz (4000 ps), dac_trim on its falling edge; clk_div (phi0) rising 100
// ps before clk_ref's rising edge, one edge a period but where the bench plants an event:
//   a missed edge (a period with none) at periods 200 and 801 to 803 (three in a row),
//   a doubled edge (a second one 1000 ps after the first) at periods 400 and 1001, 1002,
//   a torn word (the capture register takes a word that is not the trim's, bits flipped) at
//   the edge of period 600.
// Checks at every phi0 edge (1 ps after it):
//   "pairing": edge m+1 of frac_acc is early by residue - phi against the channel's grid, (m + 1)
//     (N + F) - the sum of the ratios (in 1/65536 of a VCO period): the phase handed back is the
//     one that the accumulator holds;
//   "no lasting offset": phi is the trim's own phase, w_n - 2 w_n-1 + w_n-2 (w_n - w_n-1 below
//     ORD2_N) of its words, as it stood two edges before (the capture takes it at one edge, the
//     second stage at the next, frac_acc adds it at the one after: deltatile_ctrl's phase_d and
//     phase_q), at every edge but the second after the torn one (where it is the torn word that
//     the capture took): each event heals at the next edge that frac_acc adds;
//   "the events ran": the planted misses, doubles and tear happened as planned, and the phase
//     moved (the dither ran).
// Then run falls (one edge a period from there on): "quiet after the last step": wherever the
// trim's quiet reads 1 at a falling clk_ref edge (where the sequencer reads it), frac_acc has
// taken and added the phase's return to 0 (phi = 0, both crossing registers' words 0), and quiet rises
// within six periods (run read at the next falling edge, the three words falling to 0 and the
// phase with them, then the phase's last step through the capture and the second stage: 6 at
// the second order, 5 at the first, whose phase is 0 one edge sooner).
// Last line "P passed, F failed"; $fatal on any failure.

module tb_phase_slip;

    localparam int T = 4000;
    localparam int F = 1024;                 // 1/64
    localparam int PERIODS = 1200;

    logic clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'bx;
    logic run_on = 1'b1, quiet;
    logic [4:0] nch = 5'd22;

    // the trim and the accumulator
    logic signed [17:0] ph_trim, ph_d, ph_q, phi;
    logic [15:0]        residue;
    logic [4:0]         ratio;
    logic signed [3:0]  carry;
    logic [9:0]         gain;

    dac_trim u_trim (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(1'b1), .run(run_on), .bb(1'b0), .residue(residue),
        .phi(phi), .e12(12'd0), .gain_init(10'd512), .n(nch), .gain(gain), .phase(ph_trim),
        .done(), .sat(), .dp_fail(), .quiet(quiet), .dith(), .tpos());

    // after run falls: quiet as the sequencer reads it (before the falling edge's updates)
    bit ending = 1'b0;
    int quiet_at = -1, bad_quiet = 0, ends = 0;
    always @(negedge clk_ref) begin
        if (ending) begin
            ends++;
            if (quiet === 1'b1) begin
                if (quiet_at < 0) quiet_at = ends;
                if (phi !== 18'sd0 || ph_d !== 18'sd0 || ph_q !== 18'sd0) bad_quiet++;
            end
        end
    end

    // the capture register at phi0's rising edge (deltatile_ctrl's phase_d); tear = 1 makes it
    // take the trim's word with bits flipped (a word taken while it changes); then the second
    // stage (deltatile_ctrl's phase_q), which feeds frac_acc
    bit tear = 1'b0;
    localparam logic [17:0] TEAR_MASK = 18'h2A5A5;
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) ph_d <= '0;
        else ph_d <= tear ? (ph_trim ^ TEAR_MASK) : ph_trim;
    end
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) ph_q <= '0;
        else ph_q <= ph_d;
    end

    frac_acc u_acc (
        .clk_div(clk_div), .rst_n(rst_n), .n(nch), .f(16'(F)), .phase(ph_q),
        .ratio(ratio), .carry(carry), .residue(residue), .phi(phi));

    // the trim's own phase of its words (as it stands between two falling clk_ref edges)
    function automatic logic signed [17:0] own_phase();
        logic signed [18:0] v;
        if (u_trim.ord2)
            v = $signed({3'b000, u_trim.w1}) - 19'sd2 * $signed({3'b000, u_trim.w2}) + $signed({3'b000, u_trim.w3});
        else
            v = $signed({3'b000, u_trim.w1}) - $signed({3'b000, u_trim.w2});
        own_phase = v[17:0];
    endfunction

    // the events, by reference period
    function automatic bit missed(input int p);
        missed = (p == 200) || (p >= 801 && p <= 803);
    endfunction
    function automatic bit doubled(input int p);
        doubled = (p == 400) || (p == 1001) || (p == 1002);
    endfunction
    localparam int TORN_AT = 600;

    int n_pass = 0, n_fail = 0;
    task automatic check(input string name, input bit ok);
        if (ok) n_pass++;
        else begin n_fail++; $display("FAIL %s", name); end
    endtask

    // clk_ref: rising at multiples of T from T
    initial begin
        #(T);
        forever begin clk_ref = 1'b1; #(T/2); clk_ref = 1'b0; #(T/2); end
    end

    // clk_div, with the events; every rising edge is checked 1 ps after it
    int     period = 0, edges = 0, n_miss = 0, n_double = 0, n_torn = 0;
    int     bad_pair = 0, bad_offset = 0, bad_torn = 0, moved = 0;
    longint sum_ratio = 0, ideal, early;
    logic signed [17:0] own, own_prev, own_prev2, taken_prev, taken_prev2, last_own;
    bit     torn_prev = 1'b0, torn_prev2 = 1'b0;

    task automatic edge_and_check(input bit torn);
        own = own_phase();
        tear = torn;
        clk_div = 1'b1;
        #1;
        tear = 1'b0;
        if (rst_n === 1'b1) begin
            edges++;
            // ratio registered at this edge sets the next cycle; edge m+1 early by residue - phi
            sum_ratio += ratio;
            ideal = longint'(edges) * (longint'(nch) * 65536 + F);
            early = ideal - 65536 * sum_ratio;
            if (early != longint'(residue) - longint'(phi)) begin
                bad_pair++;
                if (bad_pair <= 3) $display("  period %0d: early %0d, residue %0d, phi %0d", period, early, residue, phi);
            end
            // frac_acc added at this edge what the capture took two edges before
            if (torn_prev2) begin
                n_torn++;
                if (phi !== taken_prev2) bad_torn++;
            end else if (phi !== own_prev2) begin
                bad_offset++;
                if (bad_offset <= 3) $display("  period %0d: phi %0d, the trim's own phase %0d", period, phi, own_prev2);
            end
            if (own != last_own) moved++;
            last_own = own;
        end
        own_prev2 = own_prev;
        own_prev = own;
        taken_prev2 = taken_prev;
        taken_prev = ph_d;
        torn_prev2 = torn_prev;
        torn_prev = torn;
        #249;
        clk_div = 1'b0;
    endtask

    initial begin
        int nv;
        if ($value$plusargs("n=%d", nv)) nch = nv[4:0];
        last_own = '0;
        own_prev = '0;
        own_prev2 = '0;
        #100 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        // period p: clk_ref rises at (p + 1) T; phi0 100 ps before it
        for (period = 0; period < PERIODS; period++) begin
            #((period + 1) * T - 100 - $time);
            if (missed(period)) begin
                n_miss++;
                continue;
            end
            edge_and_check(period == TORN_AT);
            if (doubled(period)) begin
                #(1000 - 250);
                n_double++;
                edge_and_check(1'b0);
            end
        end
        // run falls after the last edge (the trim reads it at the next falling edge); eight
        // more periods, one edge each
        run_on = 1'b0;
        ending = 1'b1;
        for (period = PERIODS; period < PERIODS + 8; period++) begin
            #((period + 1) * T - 100 - $time);
            edge_and_check(1'b0);
        end
        $display("run fell: quiet read at falling edge %0d after, %0d reads of quiet before the phase's last step was added",
                 quiet_at, bad_quiet);
        check("quiet after the last step: phi and the crossing's words 0 wherever quiet reads 1, quiet within 6 periods",
              bad_quiet == 0 && quiet_at >= 1 && quiet_at <= 6);
        $display("N = %0d (second order %0b): %0d edges, %0d missed, %0d doubled, %0d torn; the phase moved at %0d",
                 nch, u_trim.ord2, edges, n_miss, n_double, n_torn, moved);
        $display("  wrongly paired %0d, off the trim's own phase %0d, torn word not handed back %0d",
                 bad_pair, bad_offset, bad_torn);
        check("the events ran: 4 missed, 3 doubled, 1 torn, the phase moving",
              n_miss == 4 && n_double == 3 && n_torn == 1 && moved > edges * 9 / 10);
        check("pairing: every edge early by residue - phi", bad_pair == 0);
        check("no lasting offset: phi is the trim's own phase at every edge but the torn word's", bad_offset == 0);
        check("the torn edge: phi is the word that the crossing took", bad_torn == 0);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_phase_slip: %0d checks failed", n_fail);
        $finish;
    end

endmodule
