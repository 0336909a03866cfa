`timescale 1ps/1ps
// ctrl_cosim: the whole logic of deltatile (deltatile_ctrl) as ngspice's d_cosim sees it.
//
// Vectors. In an ngspice d_cosim instance the FIRST node of a bracket is the MSB of the vector,
// so the nodes are listed from the top bit down:
//
//   din[3:0]   = {clk_ref, clk_div, rst_n, bb}
//   dout[31:0] = {ratio[4:0], k[15:0], band[2:0], icode[3:0], hold, fast, locked, cal_failed}
//
//   a_logic [clk_ref clk_div rst_n bb]
//   + [ratio4 ratio3 ratio2 ratio1 ratio0
//   +  k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0
//   +  band2 band1 band0 icode3 icode2 icode1 icode0 hold fast locked cal_failed] null dut
//   .model dut d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=20p
//
// (This order was run: tests/rtl/ctrl_smoke.sp decodes it, tests/rtl/ctrl_check.tcl checks it.)
//
// Parameters (set at compile time, ctrl_cosim being the root module):
//   iverilog -g2012 -I rtl -s ctrl_cosim -P ctrl_cosim.N=16 -P ctrl_cosim.F=8192 \
//            -P ctrl_cosim.BAND=4 -P ctrl_cosim.K_LAG=1 -o ctrl.vvp rtl/*.sv
//   N      integer part, 12..24: CHAN_N's reset value.
//   F      fraction word, F / 2^16: CHAN_F's reset value.
//   BAND   0..7: the band-override register's reset value, override enabled: the sequencer
//          starts released, hold = 0 from reset, no band search. -1: no override, the product's
//          own start-up with band search (hold = 1 from reset).
//   K_LAG  clk_div cycles by which the residue follows the ratio (frac_acc's RES_LAG).
// Every other register keeps its product reset value (regs.sv): icode from the per-band table,
// dynamic matching on (k is a rotated thermometer: q ones, q as the residue says), trim on, the
// fast-lock mode on (armed only by a channel write, none here: fast = 0 throughout). The
// trim starts only after the sequencer's SETTLE cycles (2048 reference cycles, 8.2 us), so a
// shorter run sees the gain word at its reset value, unity.
// The register port is tied off (no writes).
//
// Timing. dout follows the registers with no delay here. The clock-to-output time of the
// registers (20 ps) is d_cosim's own output delay, set in the model: delay=20p. A delay written in
// this module would make Icarus schedule events of its own, which ngspice cannot take back when
// it rejects a time step (docs/failures/loop-cosim-time-reversal.md).

module ctrl_cosim #(
    parameter int N     = 16,
    parameter int F     = 8192,
    parameter int BAND  = 4,
    parameter int K_LAG = 1
) (
    input  logic [3:0]  din,
    output logic [31:0] dout
);

    logic [4:0]  ratio;
    logic [15:0] k;
    logic [2:0]  band;
    logic [3:0]  icode;
    logic        hold, fast, locked, cal_failed;
    logic [15:0] rdata;

    deltatile_ctrl #(
        .N_RST(N), .F_RST(F), .BAND_RST(BAND), .K_LAG(K_LAG)
    ) u_ctrl (
        .clk_ref(din[3]), .clk_div(din[2]), .rst_n(din[1]), .bb(din[0]),
        .ratio(ratio), .k(k), .band(band), .icode(icode), .hold(hold), .fast(fast),
        .locked(locked), .cal_failed(cal_failed),
        .reg_we(1'b0), .reg_addr(8'd0), .reg_wdata(16'd0), .reg_rdata(rdata));

    assign dout = {ratio, k, band, icode, hold, fast, locked, cal_failed};

endmodule
