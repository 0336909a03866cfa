// Behavioural development model, not product logic: the divider, the two retiming flops and the
// offset tri-state PFD of the deltatile loop, with the stand-in accumulator, for one d_cosim
// instance of the behavioural development loop (dev/loop_behavioural.sp).
//
// din  = {ref, osc, rst}                  (ngspice bracket [ref osc rst])
// dout = {phi0, phi1, up, dn0, dn1, both, k[15:0]}
//                                (bracket [phi0 phi1 up dn0 dn1 both k15 ... k0])
//
// Divider: counts rising VCO edges modulo the latched ratio; phi0 rises on the VCO edge that
// starts a cycle (it is the divider edge retimed by the VCO) and falls at the cycle's middle.
// The ratio from the accumulator is latched four VCO cycles into the cycle, after the update on
// the rising edge of phi0. phi1 is phi0 one VCO period later (a second flop on the VCO).
// PFD: D0 sets on phi0, D1 on phi1 while the down window is open, R on the reference; when R and
// D0 are both set, `both` rises, and the deck returns it as rst through an XSPICE d_buffer of
// TUP delay (the delay in the reset); rst clears R, D0 and D1. The delay stands outside the
// Verilog because an event that Icarus schedules for itself (#delay) can coincide with an
// input edge, and d_cosim then loses that input edge (a lost VCO edge was seen at 193 ns).
// dn0 = D0 & !R and dn1 = D1 & !R
// (down units on from phi0 or phi1 until the reference edge), up = R (16 units, from the
// reference edge until TUP after the later of ref and phi0): in lock the up pulse is TUP wide.
`timescale 1ps/1fs
module loop_behavioural #(parameter N_INT = 16, parameter F_NUM = 32, parameter SPLIT = 1) (
    input  wire [2:0]  din,
    output wire [21:0] dout
);
    wire ref_clk = din[2];
    wire osc = din[1];
    wire rst = din[0];
    wire [4:0] ratio;
    wire [15:0] k;
    reg [4:0] cnt, ratio_l;
    reg phi0, phi1, R, D0, D1;

    standin_acc #(.N_INT(N_INT), .F_NUM(F_NUM), .SPLIT(SPLIT)) acc_i (
        .phi0(phi0), .ref_clk(ref_clk), .ratio(ratio), .k(k));

    initial begin
        ratio_l = N_INT[4:0];
        cnt = N_INT[4:0] - 5'd1;   // the first VCO edge starts a divider cycle
        phi0 = 1'b0; phi1 = 1'b0; R = 1'b0; D0 = 1'b0; D1 = 1'b0;
    end

    always @(posedge osc) begin
        if (cnt == ratio_l - 5'd1) begin
            cnt <= 5'd0;
            phi0 <= 1'b1;
        end else begin
            cnt <= cnt + 5'd1;
            if (cnt + 5'd1 == 5'd8) phi0 <= 1'b0;
            if (cnt + 5'd1 == 5'd4) ratio_l <= ratio;
        end
        phi1 <= phi0;
    end

    always @(posedge ref_clk or posedge rst) R <= !rst;
    always @(posedge phi0 or posedge rst) D0 <= !rst;
    always @(posedge phi1 or posedge rst) D1 <= !rst && D0 && !R;

    assign dout = {phi0, phi1, R, D0 & !R, D1 & !R, R & D0, k};
endmodule
