`timescale 1ps/1ps
// tb_frac_residue: self-checking Icarus bench of frac_acc and residue_mod, and the reset
// test of loop_cosim.
//
// Clocks: clk_ref and clk_div at 250 MHz (4000 ps), clk_div rising 100 ps before clk_ref,
// as phi0 leads the reference in the offset phase detector. Each cycle the bench waits for
// the rising clk_div edge (accumulator update), then for the falling clk_ref edge (k load).
//
// The trim's dither phase (case 8): the bench's own phase word ph_in, a new draw within +-2
// periods at each falling clk_ref edge (as dac_trim's register changes), taken by frac_acc at
// each rising clk_div edge; frac_acc adds the difference from the phase it took before and hands
// back the one it took (phi), so that edge m+1 is early by residue - phi.
//
// Each named check is counted once; the last line is "P passed, F failed" and the exit code
// is non-zero on any failure ($fatal).

module tb_frac_residue;

    localparam int T = 4000;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n   = 1'bx;   // driven to 0 at 100 ps: a real falling edge
    logic [4:0]  n_in    = 5'd16;
    logic [15:0] f_in    = 16'd8192;
    logic [9:0]  gain_in = 10'd512;
    logic signed [7:0] corr_in = 8'sd0;
    logic signed [17:0] ph_in  = 18'sd0;   // the dither's phase (0 but in case 8)
    bit          dith    = 1'b0;
    int          ph_seed = 11;

    // the dither's phase: a new word at each falling clk_ref edge while dith, within +-2 periods
    always @(negedge clk_ref) begin
        if (dith) ph_in <= 18'($urandom(ph_seed) % 262141) - 18'sd131070;
        else ph_in <= 18'sd0;
        ph_seed = ph_seed + 1;
    end

    // clk_ref rises at multiples of T; clk_div rises 100 ps earlier.
    initial begin
        #(T);
        forever begin
            clk_ref = 1'b1; #(T/2);
            clk_ref = 1'b0; #(T/2);
        end
    end
    initial begin
        #(T - 100);
        forever begin
            clk_div = 1'b1; #(T/2);
            clk_div = 1'b0; #(T/2);
        end
    end

    // Devices under test ----------------------------------------------------------------
    logic [4:0]  ratio;
    logic signed [3:0] carry;
    logic [15:0] residue, residue_l1, residue_l2;
    logic signed [17:0] phi, phi_l1, phi_l2;
    logic [4:0]  q;
    logic [15:0] k;

    frac_acc u_acc (
        .clk_div(clk_div), .rst_n(rst_n), .n(n_in), .f(f_in), .phase(ph_in),
        .ratio(ratio), .carry(carry), .residue(residue), .phi(phi));
    frac_acc #(.RES_LAG(1)) u_acc_l1 (
        .clk_div(clk_div), .rst_n(rst_n), .n(n_in), .f(f_in), .phase(ph_in),
        .ratio(), .carry(), .residue(residue_l1), .phi(phi_l1));
    frac_acc #(.RES_LAG(2)) u_acc_l2 (
        .clk_div(clk_div), .rst_n(rst_n), .n(n_in), .f(f_in), .phase(ph_in),
        .ratio(), .carry(), .residue(residue_l2), .phi(phi_l2));

    residue_mod u_mod (
        .clk_ref(clk_ref), .rst_n(rst_n), .residue(residue),
        .gain(gain_in), .corr(corr_in), .q(q), .k(k));

    // loop_cosim with its own vector ports, for the reset test.
    logic [20:0] dout;
    loop_cosim #(.N(16), .F(8192), .K_LAG(0)) u_top (
        .din({clk_ref, clk_div, rst_n}), .dout(dout));

    // loop_cosim with K_LAG = 1: its k is the K_LAG = 0 top's k of one cycle before.
    logic [20:0] dout_l1;
    loop_cosim #(.N(16), .F(8192), .K_LAG(1)) u_top_l1 (
        .din({clk_ref, clk_div, rst_n}), .dout(dout_l1));

    int         top_cycles = 0, top_lag_bad = 0;
    logic [15:0] top_k_prev;
    always @(negedge clk_ref) begin
        #100;   // past the 20 ps output delay
        if (rst_n !== 1'b1) top_cycles = 0;
        else begin
            if (top_cycles >= 1 && dout_l1[15:0] !== top_k_prev) top_lag_bad++;
            if (dout_l1[20:16] !== dout[20:16]) top_lag_bad++;   // ratio is not delayed
            top_cycles++;
        end
        top_k_prev = dout[15:0];
    end

    // Bookkeeping -----------------------------------------------------------------------
    int n_pass = 0, n_fail = 0;
    int n_msg  = 0;

    task automatic check(input string name, input bit ok);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic note(input string s);
        if (n_msg < 20) $display("  %s", s);
        n_msg++;
    endtask

    function automatic logic [15:0] thermo(input int qq);
        thermo = 16'd0;
        for (int i = 0; i < 16; i++) if (i < qq) thermo[i] = 1'b1;
    endfunction

    function automatic int count_unknown(input logic [63:0] v, input int w);
        count_unknown = 0;
        for (int i = 0; i < w; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) count_unknown++;
    endfunction

    // Start a case: reset, set the inputs, release reset just after a falling clk_ref edge.
    task automatic start(input int nn, input int ff, input int gg, input int cc);
        @(negedge clk_ref);
        rst_n   = 1'b0;
        n_in    = nn[4:0];
        f_in    = ff[15:0];
        gain_in = gg[9:0];
        corr_in = cc[7:0];
        #(T/4);
        rst_n   = 1'b1;
    endtask

    // Statistics of one run -------------------------------------------------------------
    // Units: x2 = 2^21 * x, the exact target in 1/2^21 of a unit (residue * gain + corr
    // aligned), so every comparison is integer and exact.
    longint sum_q, sum_x2, sum_ratio, sum_res;
    int     carries, last_carry, spacing_bad, q_range_bad, q_dist_bad, k_bad, e_nonzero,
            q_exact_bad, ratio_bad, phase_bad, lag1_bad, lag2_bad, q_zero_bad, q_sat_bad,
            taken_bad, carry_lo, carry_hi;

    task automatic run(input int cycles, input string tag);
        logic [15:0] r_s, hist1, hist2;
        logic signed [17:0] phist1, phist2;
        longint x2, ideal, early;
        int m;
        sum_q = 0; sum_x2 = 0; sum_ratio = 0; sum_res = 0;
        carries = 0; last_carry = -1; spacing_bad = 0; q_range_bad = 0; q_dist_bad = 0;
        k_bad = 0; e_nonzero = 0; q_exact_bad = 0; ratio_bad = 0; phase_bad = 0;
        lag1_bad = 0; lag2_bad = 0; q_zero_bad = 0; q_sat_bad = 0;
        taken_bad = 0; carry_lo = 0; carry_hi = 0;
        hist1 = 16'd0; hist2 = 16'd0; phist1 = 18'sd0; phist2 = 18'sd0;
        for (m = 0; m < cycles; m++) begin
            // Rising clk_div: update m (edge m counted from the first edge after reset).
            @(posedge clk_div); #1;
            // with the dither the carries run from -4 to 5, without it 0 or 1
            if (!dith && ratio != n_in && ratio != n_in + 1) ratio_bad++;
            if (dith && (carry < -4 || carry > 5)) ratio_bad++;
            if ($signed({1'b0, ratio}) != $signed({1'b0, n_in}) + carry) ratio_bad++;
            if (carry < carry_lo) carry_lo = carry;
            if (carry > carry_hi) carry_hi = carry;
            // frac_acc hands back the phase that it took at this edge
            if (phi !== ph_in) taken_bad++;
            if (carry) begin
                if (last_carry >= 0 && f_in == 16'd8192 && !dith && m - last_carry != 8) spacing_bad++;
                last_carry = m;
                carries++;
            end
            sum_ratio += ratio;
            // Phase convention: edge m+1 is early by (residue - phi) / 2^16 VCO periods (phi,
            // the dither's phase inside the residue, 0 without it).
            ideal = longint'(m + 1) * (longint'(n_in) * 65536 + longint'(f_in));
            early = ideal - 65536 * sum_ratio;
            if (early != longint'(residue) - longint'(phi)) begin
                phase_bad++;
                if (phase_bad == 1) note($sformatf("%s cycle %0d: early %0d, residue %0d, phi %0d",
                                                   tag, m, early, residue, phi));
            end
            // Residue pipelines: lag 1 and lag 2 are the lag-0 values one and two updates ago,
            // the phase beside the residue.
            if (m >= 1 && (residue_l1 != hist1 || phi_l1 != phist1)) lag1_bad++;
            if (m >= 2 && (residue_l2 != hist2 || phi_l2 != phist2)) lag2_bad++;
            hist2 = hist1;
            hist1 = residue;
            phist2 = phist1;
            phist1 = phi;
            // Falling clk_ref: k is loaded from this residue.
            @(negedge clk_ref);
            r_s = residue;
            #1;
            x2 = longint'(r_s) * longint'(gain_in) + (longint'(corr_in) <<< 13);
            sum_res += r_s;
            sum_x2  += x2;
            sum_q   += q;
            if (q > 16) q_range_bad++;
            // |q - x| < 1 unit, except where saturation clips.
            if ((longint'(q) <<< 21) - x2 >= (longint'(1) <<< 21) ||
                x2 - (longint'(q) <<< 21) >= (longint'(1) <<< 21)) begin
                if (!(q == 16 && x2 >= (longint'(16) <<< 21)) && !(q == 0 && x2 < 0)) begin
                    q_dist_bad++;
                    if (q_dist_bad == 1) note($sformatf("%s cycle %0d: q %0d, x2 %0d",
                                                        tag, m, q, x2));
                end
            end
            if (k !== thermo(q)) k_bad++;
            if (u_mod.e !== '0) e_nonzero++;
            if ((longint'(q) <<< 21) != x2) q_exact_bad++;
            if (gain_in == 10'd0 && corr_in == 8'sd0 && q != 0) q_zero_bad++;
            if (x2 >= (longint'(17) <<< 21) && q != 16) q_sat_bad++;
        end
    endtask

    // The test sequence -----------------------------------------------------------------
    int unk;
    longint diff;

    initial begin
        // Reset test: reset falls at 100 ps, before any clock edge; outputs read at 300 ps.
        #100 rst_n = 1'b0;
        #200;
        unk = count_unknown({43'd0, dout}, 21) + count_unknown({59'd0, ratio}, 5)
            + count_unknown({48'd0, residue}, 16) + count_unknown({63'd0, carry}, 1)
            + count_unknown({59'd0, q}, 5) + count_unknown({48'd0, k}, 16);
        $display("reset_unknowns = %0d", unk);
        check("reset: no x or z on any output bit (before the first clock edge)", unk == 0);
        check("reset: loop_cosim dout = {ratio = N, k = 0}", dout === {5'd16, 16'd0});
        check("reset: frac_acc ratio = 16, residue = 0, carry = 0",
              ratio === 5'd16 && residue === 16'd0 && carry === 1'b0);
        check("reset: residue_mod q = 0, k = 0", q === 5'd0 && k === 16'd0);
        // Held in reset across clock edges.
        repeat (3) @(negedge clk_ref);
        #10;
        unk = count_unknown({43'd0, dout}, 21) + count_unknown({59'd0, q}, 5);
        check("reset: outputs stay known and at reset values while clocks run",
              unk == 0 && dout === {5'd16, 16'd0});

        // Case 1: N = 16, F = 1/8, unity gain, 64 cycles.
        start(16, 8192, 512, 0);
        run(64, "F=1/8");
        check("F=1/8: ratio is 16 or 17 and equals N + carry", ratio_bad == 0);
        check("F=1/8: exactly 8 carries in 64 cycles", carries == 8);
        check("F=1/8: carries exactly 8 cycles apart", spacing_bad == 0);
        check("F=1/8: sum of ratios = 64 * 16.125 = 1032 (mean 16.125 exactly)",
              sum_ratio == 1032);
        check("F=1/8: divider edge early by the residue (lag-0 phase convention)",
              phase_bad == 0);
        check("F=1/8: q = 16 * residue exactly (q = 2j)", q_exact_bad == 0);
        check("F=1/8: sigma-delta state stays 0", e_nonzero == 0);
        check("F=1/8: k is the thermometer of q", k_bad == 0);
        check("F=1/8: residue pipeline lag 1 and lag 2", lag1_bad == 0 && lag2_bad == 0);
        check("loop_cosim K_LAG = 1: k follows the K_LAG = 0 k one cycle later, ratio not delayed",
              top_lag_bad == 0 && top_cycles >= 60);
        $display("  F=1/8: sum_ratio %0d, carries %0d, sum_q %0d", sum_ratio, carries, sum_q);

        // Case 2: F = 1/64, unity gain, 2^16 cycles.
        start(16, 1024, 512, 0);
        run(65536, "F=1/64");
        diff = sum_q * 4096 - sum_res;
        $display("  F=1/64: sum_q %0d, sum(16*residue) %0d / 4096, diff %0d / 4096",
                 sum_q, sum_res, diff);
        check("F=1/64: mean ratio N + F exactly",
              sum_ratio == longint'(65536) * 16 + 1024);
        check("F=1/64: divider edge early by the residue", phase_bad == 0);
        check("F=1/64: sum of q = sum of 16*residue within 1 count",
              diff <= 4096 && diff >= -4096);
        check("F=1/64: q within 0..16", q_range_bad == 0);
        check("F=1/64: |q - 16*residue| < 1", q_dist_bad == 0);
        check("F=1/64: k is the thermometer of q", k_bad == 0);

        // Case 3: odd F = 12345, unity gain, 2^16 cycles.
        start(20, 12345, 512, 0);
        run(65536, "F=12345");
        diff = sum_q * 4096 - sum_res;
        $display("  F=12345: sum_q %0d, sum(16*residue) %0d / 4096, diff %0d / 4096",
                 sum_q, sum_res, diff);
        check("F=12345: mean ratio N + F exactly",
              sum_ratio == longint'(65536) * 20 + 12345);
        check("F=12345: divider edge early by the residue", phase_bad == 0);
        check("F=12345: sum of q = sum of 16*residue within 1 count",
              diff <= 4096 && diff >= -4096);
        check("F=12345: q within 0..16", q_range_bad == 0);
        check("F=12345: |q - 16*residue| < 1", q_dist_bad == 0);
        check("F=12345: k is the thermometer of q", k_bad == 0);
        check("F=12345: residue pipeline lag 1 and lag 2", lag1_bad == 0 && lag2_bad == 0);

        // Case 4: odd F, gain 0.9375 (480/512) and correction +1/8 unit (32/256): no
        // saturation (x stays within 0.125 .. 15.2), so the mean is exact.
        start(16, 12345, 480, 32);
        run(65536, "gain 480 corr 32");
        diff = sum_q * (longint'(1) <<< 21) - sum_x2;
        check("gain 0.9375, corr +1/8: sum of q = sum of x within 1 count",
              diff <= (longint'(1) <<< 21) && diff >= -(longint'(1) <<< 21));
        check("gain 0.9375, corr +1/8: |q - x| < 1", q_dist_bad == 0);
        check("gain 0.9375, corr +1/8: k is the thermometer of q", k_bad == 0);

        // Case 5: gain 0 gives q = 0.
        start(16, 12345, 0, 0);
        run(4096, "gain 0");
        check("gain 0: q = 0 and k = 0 every cycle", q_zero_bad == 0 && sum_q == 0 && k_bad == 0);

        // Case 6: gain 1023 (x up to 32): q saturates at 16, never above.
        start(16, 12345, 1023, 0);
        run(4096, "gain 1023");
        check("gain 1.998: q within 0..16", q_range_bad == 0);
        check("gain 1.998: q = 16 wherever x >= 17", q_sat_bad == 0);
        check("gain 1.998: |q - x| < 1 outside saturation", q_dist_bad == 0);
        check("gain 1.998: k is the thermometer of q", k_bad == 0);

        // Case 7: correction -1/2 unit at F = 1/8: x = 2j - 0.5, saturates at 0 for j = 0.
        start(16, 8192, 512, -128);
        run(64, "corr -1/2");
        check("corr -1/2: q within 0..16 and never negative", q_range_bad == 0);
        check("corr -1/2: |q - x| < 1 outside saturation", q_dist_bad == 0);

        // Case 8: the trim's dither phase at N = 22, F = 1/64: a new phase within +-2 periods
        // each cycle, 2^14 cycles.
        dith = 1'b1;
        start(22, 1024, 512, 0);
        run(16384, "dither");
        dith = 1'b0;
        $display("  dither: carries %0d to %0d, sum_ratio %0d (16384 x (22 + 1/64) = %0d)",
                 carry_lo, carry_hi, sum_ratio, longint'(16384) * 22 + 256);
        check("dither: ratio = N + carry, carries within -4 .. 5", ratio_bad == 0);
        check("dither: the carries reach -3 and 4 (the phase's differences reach +-3 periods)",
              carry_lo <= -3 && carry_hi >= 4);
        check("dither: phi is the phase taken at each edge", taken_bad == 0);
        check("dither: divider edge early by residue - phi", phase_bad == 0);
        check("dither: residue and phi pipelines lag 1 and lag 2", lag1_bad == 0 && lag2_bad == 0);
        check("dither: mean ratio N + F within the phase's reach (2 periods)",
              sum_ratio * 65536 - longint'(16384) * (22 * 65536 + 1024) <= 3 * 65536 &&
              sum_ratio * 65536 - longint'(16384) * (22 * 65536 + 1024) >= -3 * 65536);
        check("dither: q within 0..16", q_range_bad == 0);
        check("dither: |q - 16*residue| < 1", q_dist_bad == 0);

        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_frac_residue: %0d checks failed", n_fail);
        $finish;
    end

endmodule
