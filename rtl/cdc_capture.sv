`timescale 1ps/1ps
// cdc_capture: the capture registers of one clock-domain crossing of deltatile_ctrl, a plain
// bank of W flops, each with an asynchronous reset to its bit of RST.
//
// Topology: W D flops on clk's rising edge (FALL = 0) or falling edge (FALL = 1), reset (active
// low, asynchronous) to RST; with en = 1 each takes its bit of d at the edge, with en = 0 it keeps
// its value (the enable is the flop's own input mux, so d does not reach the flop while en = 0).
// Nothing else: the crossing's own logic (a handshake, a Gray code, the reader's tolerance of a
// torn word) stays in the module that uses it, and this module holds only the flops whose input
// comes from another clock domain (deltatile_ctrl's "Crossings"):
//   u_chan.u_word   the channel word {N, F} into the clk_div domain (rtl/chan_cross.sv)
//   u_chan.u_r1     the handshake's request, the first flop of its clk_div synchroniser
//   u_chan.u_a1     the handshake's acknowledge, the first flop of its clk_ref synchroniser
//   u_cnt.u_s1      the divider count's Gray code, the first flop of its clk_ref synchroniser
//                   (rtl/div_count.sv)
//   u_phase_d       the trim's dither phase on phi0's rising edge (rtl/deltatile_ctrl.sv)
//   u_res_q, u_phi_q, u_corr_q
//                   the residue, the dither's phase inside it and its shape correction on
//                   clk_ref's falling edge (rtl/deltatile_ctrl.sv)
// Why a module of its own: these flops are the points where a real capture can go metastable,
// and the logic bench replaces this module by a behavioural model of the same name and ports
// (benches/logic/cdc_capture.sv) that takes each bit old or new by a seeded draw when its input
// changed within the flop's setup and hold window; every other user (the flow, the tests of
// tests/rtl, the co-simulation) compiles this file, whose netlist is the flops the crossings had
// before it. The flat names of the flops are INSTANCE.q[i] (flow/deltatile_ctrl.sdc).
// Sizes: W and RST are the crossing's own (1 for a synchroniser's flop, 10 for the Gray code,
// 16, 18 and 8 for the residue, the phase and the correction, 18 for the trim's phase, 21 for
// the channel word).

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

    if (FALL) begin : g_fall
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n)  q <= RST;
            else if (en) q <= d;
        end
    end else begin : g_rise
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)  q <= RST;
            else if (en) q <= d;
        end
    end

endmodule
