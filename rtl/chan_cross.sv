`timescale 1ps/1ps
// chan_cross: the channel word (N and F together) from the clk_ref domain into clk_div's.
//
// The committed channel (regs: CHAN_N as staged, CHAN_F as written, taken together by a write
// of CHAN_F) is copied into a holding word x_n, x_f on clk_ref's rising edge, and the request
// req toggles on the same edge. The clk_div domain passes req through two flops (r1, r2) and
// loads the whole holding word into its own channel registers (n_d, f_d, which frac_acc adds)
// on the edge at which r2 differs from r3 (the toggle seen), r3 taking r2 on that edge. r3
// returns through two clk_ref flops (a1, a2) as the acknowledge: the holding word changes only
// when a2 equals req (the last word taken), so it stands still from the toggle until the clk_div
// side has loaded it, whatever the two clocks' phase and frequency (a full handshake: no word
// torn, and N never without its F). A commit made while a transfer runs is kept (pend) and
// sent, with the channel as committed last, once the acknowledge has come back.
//
// Latency: the word is in n_d, f_d on the third clk_div edge after the toggle; the handshake
// is idle again two clk_ref edges after that. busy is 1 from the commit until then: the
// sequencer does not start band search or lock detection on the old channel (rtl/seq.sv).
// The flops that take a bit from the other domain are capture registers (rtl/cdc_capture.sv):
// u_word (n_d, f_d), u_r1 (r1) and u_a1 (a1); flow/deltatile_ctrl.sdc names them so.
// Reset (asynchronous, active low): rst_n for the clk_ref side, rst_div_n (rtl/rst_sync.sv)
// for the clk_div side; the holding word and n_d, f_d at N_RST, F_RST, req and the flops 0.

module chan_cross #(
    parameter logic [4:0]  N_RST = 5'd16,
    parameter logic [15:0] F_RST = 16'd0
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        commit,    // one-cycle pulse (regs, rising edge): a channel committed
    input  logic [4:0]  n_c,       // the committed channel, clk_ref domain
    input  logic [15:0] f_c,
    output logic        busy,      // a committed channel not yet taken by the clk_div side
    input  logic        clk_div,
    input  logic        rst_div_n,
    output logic [4:0]  n_d,       // the channel in the clk_div domain
    output logic [15:0] f_d
);

    // clk_ref side
    logic [4:0]  x_n;
    logic [15:0] x_f;
    logic        req, pend, a1, a2, idle;
    // clk_div side
    logic        r1, r2, r3;

    assign idle = (a2 == req);
    assign busy = commit || pend || !idle;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            x_n  <= N_RST;
            x_f  <= F_RST;
            req  <= 1'b0;
            pend <= 1'b0;
            a2   <= 1'b0;
        end else begin
            a2 <= a1;
            if ((commit || pend) && idle) begin
                x_n  <= n_c;
                x_f  <= f_c;
                req  <= !req;
                pend <= 1'b0;
            end else if (commit) begin
                pend <= 1'b1;
            end
        end
    end

    // The flops whose inputs come from the other domain are capture registers of their own
    // (rtl/cdc_capture.sv): the request's first flop r1 (u_r1), the acknowledge's a1 (u_a1), and
    // the channel word n_d, f_d (u_word), loaded on the edge at which r2 differs from r3.
    logic [20:0] word_d;

    cdc_capture #(.W(1)) u_r1 (.clk(clk_div), .rst_n(rst_div_n), .en(1'b1), .d(req), .q(r1));
    cdc_capture #(.W(1)) u_a1 (.clk(clk_ref), .rst_n(rst_n), .en(1'b1), .d(r3), .q(a1));
    cdc_capture #(.W(21), .RST({N_RST, F_RST})) u_word (
        .clk(clk_div), .rst_n(rst_div_n), .en(r2 != r3), .d({x_n, x_f}), .q(word_d));
    assign n_d = word_d[20:16];
    assign f_d = word_d[15:0];

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            r2  <= 1'b0;
            r3  <= 1'b0;
        end else begin
            r2 <= r1;
            r3 <= r2;
        end
    end

endmodule
