`timescale 1ps/1ps
// tb_dac_trim: dac_trim against its Python twin (model/dac_trim.py), bit for bit. Driven by
// tests/test_dac_trim.py: it reads +stim=FILE, one comparison a line "bb r phi e12" (decimal;
// the quadruple of comparison j), presents r and phi before falling edge j and bb and e12 before
// falling edge j + 1 (as deltatile_ctrl does: residue_mod's remainder and bb come one edge after
// the residue), with en = run = 1 from reset, and writes +out=FILE, one line after each falling
// edge: "W T phase done sat dp_fail gain" (phase: the dither's phase that the trim hands
// frac_acc). Compiled with the schedule shortened by -P overrides.

module tb_dac_trim;

    logic clk_ref = 1'b0, rst_n = 1'bx;
    logic bb = 1'b0;
    logic [15:0] residue = '0;
    logic signed [17:0] phi = '0;
    logic [11:0] e12 = '0;
    logic [9:0] gain;
    logic signed [17:0] phase;
    logic done, sat, dp_fail;
    logic [9:0] gain_init = 10'd560;
    logic [4:0] nch = 5'd16;

    dac_trim u (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(1'b1), .run(1'b1), .bb(bb), .residue(residue),
        .phi(phi), .e12(e12), .gain_init(gain_init), .n(nch), .gain(gain), .phase(phase), .done(done),
        .sat(sat), .dp_fail(dp_fail), .quiet());

    string stim, outf;
    int fi, fo, n, rc, vb, vr, vp, ve, nb, ne;

    initial begin
        if (!$value$plusargs("stim=%s", stim)) $fatal(1, "tb_dac_trim: no +stim=FILE");
        if (!$value$plusargs("out=%s", outf)) $fatal(1, "tb_dac_trim: no +out=FILE");
        if (!$value$plusargs("gain_init=%d", n)) n = 560;
        gain_init = n[9:0];
        if (!$value$plusargs("n=%d", n)) n = 16;
        nch = n[4:0];
        fi = $fopen(stim, "r");
        if (fi == 0) $fatal(1, "tb_dac_trim: cannot read %s", stim);
        fo = $fopen(outf, "w");
        #100 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        nb = 0; ne = 0;
        n = 0;
        forever begin
            rc = $fscanf(fi, "%d %d %d %d\n", vb, vr, vp, ve);
            if (rc != 4) begin
                // the last comparison's bb and e12 still go in before the next edge
                bb = nb[0]; e12 = ne[11:0];
                #2000 clk_ref = 1'b1; #2000 clk_ref = 1'b0; #1;
                $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d", u.W, u.T, phase, done, sat, dp_fail, gain);
                #2000 clk_ref = 1'b1; #2000 clk_ref = 1'b0; #1;
                $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d", u.W, u.T, phase, done, sat, dp_fail, gain);
                $fclose(fo);
                $display("tb_dac_trim: %0d comparisons", n);
                $finish;
            end
            // before edge j: r and phi of comparison j, bb and e12 of comparison j - 1
            residue = vr[15:0]; phi = vp[17:0]; bb = nb[0]; e12 = ne[11:0];
            nb = vb; ne = ve;
            #2000 clk_ref = 1'b1; #2000 clk_ref = 1'b0; #1;
            $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d", u.W, u.T, phase, done, sat, dp_fail, gain);
            n++;
        end
    end

endmodule
