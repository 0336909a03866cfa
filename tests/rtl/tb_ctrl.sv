`timescale 1ps/1ps
// tb_ctrl: self-checking Icarus bench of ctrl_cosim (the whole deltatile_ctrl as d_cosim sees
// it), and the reset test of deltatile_ctrl.
//
// Clocks: clk_ref at 250 MHz (4000 ps); clk_div (phi0) rising 500 ps before each clk_ref edge,
// as in lock; bb held at 0. Two wrappers: ctrl_cosim with N = 16, F = 8192 (1/8), BAND = 4,
// K_LAG = 1 (the loop bench's), and deltatile_ctrl with its product defaults (BAND_RST = -1)
// for the reset test of every output bit, reg_rdata included.
//
// A third wrapper, deltatile_ctrl with its product defaults again (u_asy), takes a clk_div of its
// own (clk_div_a, 3717 ps: asynchronous to clk_ref, its phase drifting through every relation)
// and its own reset (rst_a): asserted between clock edges, released on a clk_div_a edge itself
// (the same time step, the synchroniser's worst case), and asserted again mid-run at a drifting
// phase and released 700 ps after a clk_div_a edge, twice. Checks: every output bit and the
// clk_div domain's registers (the ratio, the channel, the accumulator) at their reset values at
// once (asynchronous); the clk_div domain's reset (u_rsync's rst_div_n) not released with rst_a,
// held through the first clk_div_a edge after a release between edges and released by the
// second, the domain read after that second edge (the ratio, the channel, the accumulator, every
// output bit known); the ratio 16 throughout (the channel 16.0 from reset); no output bit unknown at any
// clk_ref or clk_div_a edge over 400 reference cycles after each release.
// Checks: after reset (before any clock edge) no output bit is x or z (reset_unknowns, the
// figure of the logic bench); with BAND given hold = 0 from reset, band = 4, icode = the table's
// code of band 4 (+icode4=N, read by the runner from rtl/icode_table.svh); over 64 divider
// cycles the ratio is 16 or 17 with sum 1032 (mean 16.125 exactly); k has q ones, q = 16 x the
// residue one update late (K_LAG = 1), the ones in one cyclic run starting where the last run
// ended (dynamic matching); locked and cal_failed stay 0 and no output is ever unknown.
// Last line "P passed, F failed"; $fatal on a failure.

module tb_ctrl;

    localparam int T = 4000;

    logic clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'bx, bb = 1'b0;

    initial begin
        #(T);
        forever begin clk_ref = 1'b1; #(T/2); clk_ref = 1'b0; #(T/2); end
    end
    initial begin
        #(T - 500);
        forever begin clk_div = 1'b1; #(T/2); clk_div = 1'b0; #(T/2); end
    end

    logic [31:0] dout;
    ctrl_cosim #(.N(16), .F(8192), .BAND(4), .K_LAG(1)) u_cos (
        .din({clk_ref, clk_div, rst_n, bb}), .dout(dout));

    // the product defaults
    logic [4:0]  p_ratio;
    logic [15:0] p_k, p_rdata;
    logic [2:0]  p_band;
    logic [3:0]  p_icode;
    logic        p_hold, p_fast, p_locked, p_failed;
    deltatile_ctrl u_prod (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .bb(bb),
        .ratio(p_ratio), .k(p_k), .band(p_band), .icode(p_icode), .hold(p_hold), .fast(p_fast),
        .locked(p_locked), .cal_failed(p_failed),
        .reg_we(1'b0), .reg_addr(8'h06), .reg_wdata(16'd0), .reg_rdata(p_rdata));

    // asynchronous clk_div (3717 ps) and reset for the product defaults
    logic clk_div_a = 1'b0, rst_a = 1'bx;
    initial begin
        #(1311);
        forever begin clk_div_a = 1'b1; #(1858); clk_div_a = 1'b0; #(1859); end
    end
    logic [4:0]  a_ratio;
    logic [15:0] a_k, a_rdata;
    logic [2:0]  a_band;
    logic [3:0]  a_icode;
    logic        a_hold, a_fast, a_locked, a_failed;
    deltatile_ctrl u_asy (
        .clk_ref(clk_ref), .clk_div(clk_div_a), .rst_n(rst_a), .bb(bb),
        .ratio(a_ratio), .k(a_k), .band(a_band), .icode(a_icode), .hold(a_hold), .fast(a_fast),
        .locked(a_locked), .cal_failed(a_failed),
        .reg_we(1'b0), .reg_addr(8'h06), .reg_wdata(16'd0), .reg_rdata(a_rdata));
    function automatic int a_unknowns();
        a_unknowns = unknowns({59'd0, a_ratio}, 5) + unknowns({48'd0, a_k}, 16)
                   + unknowns({61'd0, a_band}, 3) + unknowns({60'd0, a_icode}, 4)
                   + unknowns({60'd0, a_hold, a_fast, a_locked, a_failed}, 4)
                   + unknowns({48'd0, a_rdata}, 16);
    endfunction
    // the clk_div domain at its reset values: the ratio, the channel and the accumulator
    function automatic bit a_div_reset();
        a_div_reset = (a_ratio === 5'd16) && (u_asy.n_d === 5'd16) && (u_asy.f_d === 16'd0) &&
                      (u_asy.u_acc.acc === 16'd0) && (u_asy.rst_div_n === 1'b0);
    endfunction
    int a_unk_edges = 0, a_bad_ratio = 0;
    bit a_watch = 1'b0;
    always @(posedge clk_ref or posedge clk_div_a) begin
        if (a_watch) begin
            if (a_unknowns() != 0) a_unk_edges++;
            if (a_ratio !== 5'd16) a_bad_ratio++;
        end
    end

    wire [4:0]  ratio  = dout[31:27];
    wire [15:0] k      = dout[26:11];
    wire [2:0]  band   = dout[10:8];
    wire [3:0]  icode  = dout[7:4];
    wire        hold   = dout[3];
    wire        fast   = dout[2];
    wire        locked = dout[1];
    wire        failed = dout[0];

    int n_pass = 0, n_fail = 0;
    task automatic check(input string name, input bit ok);
        if (ok) n_pass++; else begin n_fail++; $display("FAIL %s", name); end
    endtask

    function automatic int unknowns(input logic [63:0] v, input int w);
        unknowns = 0;
        for (int i = 0; i < w; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) unknowns++;
    endfunction

    function automatic int popcount(input logic [15:0] v);
        popcount = 0;
        for (int i = 0; i < 16; i++) if (v[i]) popcount++;
    endfunction

    // k is one cyclic run of ones starting at s: returns s, or -1 when it is not such a run
    function automatic int run_start(input logic [15:0] v);
        int c, s, j, found;
        logic ok;
        c = popcount(v);
        found = -1;
        if (c == 0 || c == 16) found = 0;
        else begin
            for (s = 0; s < 16; s++) begin
                ok = 1'b1;
                for (j = 0; j < 16; j++) if (v[(s + j) % 16] !== (j < c)) ok = 1'b0;
                if (ok && found < 0) found = s;
            end
        end
        run_start = found;
    endfunction

    int unk, icode4, sum_ratio, bad_ratio, bad_q, bad_run, bad_unk, bad_flags, moved;
    int acc, res_prev, ptr, qexp;

    initial begin
        if (!$value$plusargs("icode4=%d", icode4)) begin
            $display("FAIL no +icode4 given (the runner reads it from rtl/icode_table.svh)");
            $fatal(1, "tb_ctrl: no +icode4");
        end
        #100 rst_n = 1'b0;
        #200;
        unk = unknowns({32'd0, dout}, 32)
            + unknowns({59'd0, p_ratio}, 5) + unknowns({48'd0, p_k}, 16)
            + unknowns({61'd0, p_band}, 3) + unknowns({60'd0, p_icode}, 4)
            + unknowns({60'd0, p_hold, p_fast, p_locked, p_failed}, 4) + unknowns({48'd0, p_rdata}, 16);
        $display("reset_unknowns = %0d", unk);
        check("reset: no output bit of ctrl_cosim or deltatile_ctrl is x or z", unk == 0);
        check("reset, BAND = 4: hold = 0, fast = 0, band = 4, locked = 0, cal_failed = 0",
              hold === 1'b0 && fast === 1'b0 && band === 3'd4 && locked === 1'b0 && failed === 1'b0);
        check($sformatf("reset, BAND = 4: icode = the table's code of band 4 (%0d)", icode4),
              icode === icode4[3:0]);
        check("reset: ratio = N = 16, k = 0", ratio === 5'd16 && k === 16'd0);
        check("reset, product defaults: hold = 1 (band search from reset), ratio 16, k 0",
              p_hold === 1'b1 && p_ratio === 5'd16 && p_k === 16'd0 && p_rdata === 16'd0);

        // Release reset between a falling clk_ref edge and the next divider edge.
        @(negedge clk_ref); #100 rst_n = 1'b1;
        sum_ratio = 0; bad_ratio = 0; bad_q = 0; bad_run = 0; bad_unk = 0; bad_flags = 0;
        moved = 0; acc = 0; res_prev = 0; ptr = 0;
        for (int m = 0; m < 64; m++) begin
            @(posedge clk_div); #50;
            // update m: acc becomes (m+1) F; with K_LAG = 1 the residue seen is the one before
            res_prev = acc;
            acc = (acc + 8192) % 65536;
            if (ratio !== 5'd16 && ratio !== 5'd17) bad_ratio++;
            if (ratio !== 5'(16 + ((m + 1) % 8 == 0))) bad_ratio++;
            sum_ratio += ratio;
            @(negedge clk_ref); #50;
            qexp = (16 * res_prev) / 65536;
            if (popcount(k) != qexp) begin
                bad_q++;
                if (bad_q <= 3) $display("  cycle %0d: k %016b, expected %0d ones", m, k, qexp);
            end
            if (run_start(k) < 0 || (qexp != 0 && qexp != 16 && run_start(k) != ptr)) bad_run++;
            ptr = (ptr + qexp) % 16;
            if (qexp != 0 && k !== 16'((1 << qexp) - 1)) moved++;
            if (unknowns({32'd0, dout}, 32) != 0) bad_unk++;
            if (hold !== 1'b0 || fast !== 1'b0 || band !== 3'd4 || icode !== icode4[3:0] || locked !== 1'b0 || failed !== 1'b0)
                bad_flags++;
        end
        $display("  sum of 64 ratios %0d", sum_ratio);
        check("ratio is N or N + 1 = N + carry at every update", bad_ratio == 0);
        check("sum of 64 ratios = 1032 (mean 16.125 exactly)", sum_ratio == 1032);
        check("k has q = 16 x residue ones, one update late (K_LAG = 1)", bad_q == 0);
        check("k is one cyclic run from where the last one ended (dynamic matching)", bad_run == 0);
        check("dynamic matching on by default: k is not always the plain thermometer", moved > 0);
        check("hold 0, fast 0, band 4, icode of band 4, locked 0, cal_failed 0 throughout", bad_flags == 0);
        check("no output bit unknown during the run", bad_unk == 0);

        // The asynchronous clk_div: reset asserted between edges, released on a clk_div_a edge
        // itself, then asserted again at a drifting phase, twice.
        for (int r = 0; r < 3; r++) begin
            int e_rel, t0;
            if (r == 0) begin
                rst_a = 1'b0;
            end else begin
                // mid-run, at a phase of clk_div_a that moves from one reset to the next
                #(517 * r);
                rst_a = 1'b0;
            end
            #1;
            check($sformatf("asynchronous clk_div, reset %0d: outputs and the clk_div domain at their reset values at once", r),
                  a_unknowns() == 0 && a_div_reset() && a_hold === 1'b1 && a_k === 16'd0 && a_locked === 1'b0);
            repeat (3) @(posedge clk_div_a);
            #1;
            check($sformatf("asynchronous clk_div, reset %0d: held through clk_div edges in reset", r), a_div_reset());
            // the release on a clk_div_a edge (the same time step: that edge may count as the
            // first or not), or 700 ps after one (the second edge after it releases)
            @(posedge clk_div_a);
            if (r != 0) #700;
            rst_a = 1'b1;
            a_watch = 1'b1;
            // rst_n's release is not the clk_div domain's: just after it the domain is still in
            // reset (the release is synchronous), and after a release between edges it is held
            // through the first clk_div_a edge; the release has crossed at the second edge
            // (rst_sync's two flops), and the check reads the domain there, after that edge.
            #1;
            e_rel = a_div_reset();
            @(posedge clk_div_a); #1;
            if (r != 0 && !a_div_reset()) e_rel = 0;
            @(posedge clk_div_a); #1;
            check($sformatf("asynchronous clk_div, reset %0d: rst_div_n not released at the release, released by the second clk_div edge after it (%s), the domain there out of reset: ratio 16, channel 16.0, the accumulator 0, no output unknown",
                            r, r == 0 ? "released on an edge" : "released between edges: held through the first"),
                  e_rel == 1 && u_asy.rst_div_n === 1'b1 && a_ratio === 5'd16 && u_asy.n_d === 5'd16 &&
                  u_asy.f_d === 16'd0 && u_asy.u_acc.acc === 16'd0 && a_unknowns() == 0);
            repeat (400) @(posedge clk_ref);
        end
        a_watch = 1'b0;
        $display("  asynchronous clk_div: %0d edges with an unknown output bit, %0d with a ratio other than 16", a_unk_edges, a_bad_ratio);
        check("asynchronous clk_div: no output bit unknown at any edge after the releases", a_unk_edges == 0);
        check("asynchronous clk_div: the ratio 16 throughout (channel 16.0)", a_bad_ratio == 0);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_ctrl: %0d checks failed", n_fail);
        $finish;
    end

endmodule
