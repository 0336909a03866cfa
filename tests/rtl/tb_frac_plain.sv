`timescale 1ps/1ps
// tb_frac_plain: frac_acc (rtl/frac_acc.sv: its sum in carry-save rows and a parallel-prefix
// adder, its ratio selected from candidates) against the plain form of the same update, written
// here as the module had it: sum = acc + f + (phase - pl) at 21 bits, ratio = N + sum[20:16]
// saturated at 0 and 31, carry = sum[19:16], pl = phase, the residue's pipeline (RES_LAG = 1) and
// the reset state (PRE = 2, F_PRE = 999, RST_RATIO = 13). Every edge takes a new random F and
// phase; one edge in seven a phase of any 18 bits (a torn word), the others within +-2 periods;
// N steps through 12..24, and one edge in ten takes any 5-bit N (the saturation at both ends).
// Checks at every edge: ratio, carry, residue and phi equal the plain form's; and the run reached
// both saturations and carries of -4 and +5. Last line "P passed, F failed"; $fatal on failure.

module tb_frac_plain;

    localparam int EDGES = 20000;
    localparam logic [15:0] F_PRE = 16'd999;

    logic clk = 1'b0, rst_n = 1'bx;
    logic [4:0] n;
    logic [15:0] f;
    logic signed [17:0] ph;
    logic [4:0] ratio;
    logic signed [3:0] carry;
    logic [15:0] residue;
    logic signed [17:0] phi;

    frac_acc #(.RES_LAG(1), .RST_RATIO(5'd13), .PRE(2), .F_PRE(F_PRE)) u_acc (
        .clk_div(clk), .rst_n(rst_n), .n(n), .f(f), .phase(ph),
        .ratio(ratio), .carry(carry), .residue(residue), .phi(phi));

    // the plain form
    logic [15:0] r_acc, r_pipe;
    logic signed [17:0] r_pl, r_ppipe;
    logic signed [3:0] r_carry;
    logic [4:0] r_ratio;
    logic signed [18:0] r_dph;
    logic signed [20:0] r_sum;
    logic signed [6:0] r_rs;
    assign r_dph = $signed({ph[17], ph}) - $signed({r_pl[17], r_pl});
    assign r_sum = $signed({5'd0, r_acc}) + $signed({5'd0, f}) + $signed({{2{r_dph[18]}}, r_dph});
    assign r_rs  = $signed({2'b00, n}) + $signed({{2{r_sum[20]}}, r_sum[20:16]});
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r_acc <= 16'(2 * F_PRE); r_pl <= '0; r_carry <= '0; r_ratio <= 5'd13;
            r_pipe <= F_PRE; r_ppipe <= '0;
        end else begin
            r_acc <= r_sum[15:0]; r_pl <= ph; r_carry <= r_sum[19:16];
            r_ratio <= (r_rs < 0) ? 5'd0 : (r_rs > 31) ? 5'd31 : r_rs[4:0];
            r_pipe <= r_acc; r_ppipe <= r_pl;
        end
    end

    int n_pass = 0, n_fail = 0, bad = 0, sat0 = 0, sat31 = 0, cmin = 0, cmax = 0, seed = 5;
    task automatic check(input string name, input bit ok);
        if (ok) n_pass++;
        else begin n_fail++; $display("FAIL %s", name); end
    endtask

    initial begin
        n = 5'd12; f = '0; ph = '0;
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        for (int i = 0; i < EDGES; i++) begin
            n  = (i % 10 == 3) ? 5'($urandom(seed)) : 5'd12 + 5'((i / 97) % 13);
            f  = 16'($urandom(seed));
            ph = (i % 7 == 0) ? 18'($urandom(seed)) : 18'($signed(18'($urandom(seed) % 262141)) - 18'sd131070);
            #1;
            // the update that this edge makes (the plain form, before the edge)
            if (r_rs < 0) sat0++;
            if (r_rs > 31) sat31++;
            if ($signed(r_sum[20:16]) < cmin) cmin = $signed(r_sum[20:16]);
            if ($signed(r_sum[20:16]) > cmax) cmax = $signed(r_sum[20:16]);
            clk = 1'b1;
            #1 clk = 1'b0;
            if ({ratio, carry, residue, phi} !== {r_ratio, r_carry, r_pipe, r_ppipe}) begin
                bad++;
                if (bad <= 3) $display("  edge %0d: ratio %0d/%0d carry %0d/%0d residue %0d/%0d phi %0d/%0d", i,
                                       ratio, r_ratio, carry, r_carry, residue, r_pipe, phi, r_ppipe);
            end
        end
        $display("%0d edges: %0d differ; saturated at 0 %0d, at 31 %0d times; carries %0d to %0d",
                 EDGES, bad, sat0, sat31, cmin, cmax);
        check("frac_acc equals the plain form at every edge", bad == 0);
        check("the run reached both saturations and carries of -4 and +5",
              sat0 > 0 && sat31 > 0 && cmin == -4 && cmax == 5);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_frac_plain: %0d checks failed", n_fail);
        $finish;
    end

endmodule
