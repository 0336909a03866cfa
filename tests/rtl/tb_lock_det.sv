`timescale 1ps/1ps
// tb_lock_det: lock_det (rtl/lock_det.sv) on made-up stimulus with known answers, self-checking.
// The divider count advances one a reference cycle (a locked loop) unless a case adds to it; bb
// comes from a phase x against the residue levels of 16+1/64 (bb = 1 where the level lies below
// theta - x: n1 = 256 (theta - x) in a window), or from a coin of probability p (the dither's
// binomial bb); tpos is the trim's tracker, held or moved by a case.
//   1 plain, theta - x = 0.4: locks after LOCK_WIN quiet windows (the first has no window before)
//   2 plain, bb constant 0 (saturated): not locked after 8 windows, locked after LOCK_WIN_SAT
//   3 dithered (dith = 1), bb a coin of 0.4, tpos still: 400 windows, no loss of lock, the
//     tracker's test in every window after DITH_SKIP
//   4 the same bb with dith = 0: lock_det's count test then reads the coin (a binomial n1 of
//     std 7.8, its changes beyond BB_TOL_IN in about 47 % of the windows; more than a quarter
//     checked: the reason for the tracker's test)
//   5 dithered, tpos moving 10240 a window (beyond T_TOL_OUT): lock lost within 4 windows; then
//     6000 a window (between T_TOL_IN and T_TOL_OUT): neither quiet nor noisy, locked stays,
//     and in the other direction -10240: lost again
//   6 plain, theta - x stepping by 0.25 a window (n1 changes by 64): lost within 3 windows
//   7 a slip: two extra divider edges: lost at once (slip pulse)
//   8 the window in which the dither starts, n1 jumping from 102 to 256: no noisy window
//   9 cnt_only (the sequencer's TRIM, the cold start running): from a plain lock, n1 moving 64
//     a window (which loses lock in 6) keeps it for 12 windows; two extra divider edges a window
//     (|c - LD_WIN| = 2) lose it within 3 windows; and from en = 0 with cnt_only = 1 no lock
//     comes in 20 windows of a steady n1 (no window is quiet)
// Prints "P passed, F failed".

module tb_lock_det;
    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, bb = 1'b0, dith = 1'b0, cnt_only = 1'b0;
    logic [9:0] div_cnt = '0;
    logic signed [19:0] tpos = 20'sd15000;
    logic       locked, slip;

    lock_det u (.clk_ref(clk), .rst_n(rst_n), .en(en), .bb(bb), .div_cnt(div_cnt), .dith(dith),
                .tpos(tpos), .cnt_only(cnt_only), .locked(locked), .slip(slip));

    always #2000 clk = ~clk;

    int n_pass = 0, n_fail = 0;
    task automatic check(input string what, input bit ok);
        if (ok) n_pass++; else begin n_fail++; $display("FAIL %s", what); end
    endtask

    // stimulus, changed on the rising edge
    real theta_x = 0.4;        // theta - x, in periods
    real p_coin = -1.0;        // >= 0: bb is a coin of this probability
    int  t_step = 0;           // tpos moved by this each cycle
    int  extra = 0;            // > 0: one more divider edge every `extra` cycles
    int  n = 0;
    int  falls = 0, slips = 0, noisy_n = 0, trk_n = 0, wins = 0, bbtest_out = 0;
    logic locked_d = 1'b0;
    always @(posedge clk) begin
        real r;
        n++;
        div_cnt <= div_cnt + ((extra > 0 && n % extra == 0) ? 10'd2 : 10'd1);
        r = (n % 64) / 64.0;
        if (p_coin >= 0.0) bb <= ($urandom % 10000) < $rtoi(p_coin * 10000);
        else bb <= (r < theta_x);
        tpos <= tpos + 20'(t_step);
    end
    always @(negedge clk) begin
        if (locked_d && !locked) falls++;
        if (slip) slips++;
        if (en && u.end_win) begin
            wins++;
            if (u.noisy) noisy_n++;
            if (u.use_t) trk_n++;
            if (u.use_plain && u.dn > 10'(u.BB_TOL_IN)) bbtest_out++;
        end
        locked_d = locked;
    end

    task automatic windows(input int w);
        repeat (w * 256) @(posedge clk);
    endtask
    task automatic restart();
        @(posedge clk); en = 1'b0; @(posedge clk); @(posedge clk); en = 1'b1;
        falls = 0; slips = 0; noisy_n = 0; trk_n = 0; wins = 0; bbtest_out = 0;
    endtask
    task automatic wait_locked(input int max_w, output int took_w);
        took_w = 0;
        while (!locked && took_w < max_w * 256) begin @(posedge clk); took_w++; end
        took_w = (took_w + 255) / 256;
    endtask

    int w;
    initial begin
        #5000 rst_n = 1'b1;
        // 1
        theta_x = 0.4; restart();
        wait_locked(20, w);
        check($sformatf("1: plain, n1 steady: locked after %0d windows (LOCK_WIN %0d + 1 .. 2)", w, u.LOCK_WIN),
              locked && w >= u.LOCK_WIN + 1 && w <= u.LOCK_WIN + 2);
        // 2
        theta_x = -0.2; restart();
        windows(8);
        check("2: plain, bb constant: not locked after 8 windows", !locked);
        wait_locked(20, w);
        check($sformatf("2: bb constant: locked after %0d more windows (LOCK_WIN_SAT %0d in all)", w, u.LOCK_WIN_SAT),
              locked && 8 + w >= u.LOCK_WIN_SAT && 8 + w <= u.LOCK_WIN_SAT + 2);
        // 3: from lock (1), the dither on
        theta_x = 0.4; restart();
        wait_locked(20, w);
        @(posedge clk); dith = 1'b1; p_coin = 0.4;
        falls = 0; noisy_n = 0; trk_n = 0; wins = 0;
        windows(400);
        check($sformatf("3: dithered, bb a coin, tracker still: no loss in 400 windows (%0d), no noisy window (%0d)", falls, noisy_n),
              falls == 0 && noisy_n == 0 && locked);
        check($sformatf("3: the tracker's test in %0d of %0d windows (all but DITH_SKIP + 1)", trk_n, wins),
              trk_n >= wins - u.DITH_SKIP - 1 && trk_n <= wins);
        // 4: the same coin, dith = 0
        @(posedge clk); dith = 1'b0;
        wins = 0; bbtest_out = 0;
        windows(100);
        check($sformatf("4: the coin without dith: the count test beyond BB_TOL_IN in %0d of %0d windows", bbtest_out, wins),
              bbtest_out > wins / 4);
        // 5: dithered, the tracker moving
        theta_x = 0.4; p_coin = -1.0; restart();
        wait_locked(20, w);
        @(posedge clk); dith = 1'b1; p_coin = 0.4;
        windows(6);
        check("5: dithered, tracker still: locked", locked);
        falls = 0;
        t_step = 40;                 // 10240 a window
        w = 0;
        while (locked && w < 8 * 256) begin @(posedge clk); w++; end
        check($sformatf("5: tracker moving 10240 a window: lock lost after %0d cycles (at most 4 windows)", w),
              !locked && w <= 4 * 256);
        t_step = 0; dith = 1'b0; p_coin = -1.0;
        restart(); wait_locked(20, w);
        @(posedge clk); dith = 1'b1; p_coin = 0.4;
        windows(6);
        falls = 0; noisy_n = 0;
        t_step = 23;                 // 5888 a window
        windows(20);
        check($sformatf("5: tracker moving 5888 a window: no loss (%0d), no noisy window (%0d)", falls, noisy_n),
              falls == 0 && noisy_n == 0 && locked);
        t_step = -40;
        w = 0;
        while (locked && w < 8 * 256) begin @(posedge clk); w++; end
        check($sformatf("5: tracker moving -10240 a window: lock lost after %0d cycles", w), !locked && w <= 4 * 256);
        t_step = 0; dith = 1'b0; p_coin = -1.0;
        // 6: plain, the phase moving
        theta_x = 0.1; restart(); wait_locked(20, w);
        falls = 0;
        w = 0;
        fork
            begin repeat (12) begin windows(1); theta_x = theta_x + 0.25; if (theta_x > 0.95) theta_x = 0.1; end end
            begin while (locked && w < 12 * 256) begin @(posedge clk); w++; end end
        join_any
        disable fork;
        check($sformatf("6: plain, n1 moving 64 a window: lock lost after %0d cycles (at most 3 windows)", w),
              !locked && w <= 3 * 256);
        // 7: a slip
        theta_x = 0.4; restart(); wait_locked(20, w);
        slips = 0;
        @(posedge clk); #1 div_cnt = div_cnt + 2'd2;
        repeat (3) @(posedge clk);
        check($sformatf("7: two extra divider edges: lock lost at once (slip %0d)", slips), !locked && slips == 1);
        // 8: the dither starts mid-window with n1 jumping
        theta_x = 0.4; restart(); wait_locked(20, w);
        windows(2);
        repeat (100) @(posedge clk);
        falls = 0; noisy_n = 0;
        @(posedge clk); dith = 1'b1; theta_x = 1.5;   // bb = 1 at every level from here
        windows(4);
        check($sformatf("8: the dither's start with n1 to 256: no noisy window (%0d), locked", noisy_n),
              noisy_n == 0 && falls == 0 && locked);
        // 9: cnt_only
        dith = 1'b0;
        theta_x = 0.1; restart(); wait_locked(20, w);
        @(posedge clk); cnt_only = 1'b1;
        falls = 0;
        repeat (12) begin windows(1); theta_x = theta_x + 0.25; if (theta_x > 0.95) theta_x = 0.1; end
        check($sformatf("9: cnt_only, n1 moving 64 a window: still locked after 12 windows (%0d falls)", falls),
              locked && falls == 0);
        extra = 128;
        w = 0;
        while (locked && w < 8 * 256) begin @(posedge clk); w++; end
        check($sformatf("9: cnt_only, two extra edges a window: lock lost after %0d cycles (at most 3 windows)", w),
              !locked && w <= 3 * 256);
        extra = 0;
        theta_x = 0.4; restart();
        windows(20);
        check("9: cnt_only from en = 0, n1 steady: no lock in 20 windows", !locked);
        cnt_only = 1'b0;
        wait_locked(20, w);
        check($sformatf("9: cnt_only back to 0: locked after %0d windows", w), locked && w <= u.LOCK_WIN + 2);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end
endmodule
