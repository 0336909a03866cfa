`timescale 1ps/1ps
// loop_cosim: the logic of the transistor loop run, as ngspice's d_cosim sees it.
//
// It holds the fractional-N accumulator (frac_acc) and the residue modulator (residue_mod)
// at a fixed channel N + F / 2^16, cancellation gain at unity and no shape correction, and
// presents them to d_cosim (Icarus, simulation="ivlng") as one input and one output vector.
//
// Vectors. In an ngspice d_cosim instance the FIRST node of a bracket is the MSB of the
// vector, so the nodes are listed from the top bit down:
//
//   din[2:0]   = {clk_ref, clk_div, rst_n}
//   dout[20:0] = {ratio[4:0], k[15:0]}
//
//   a_logic [clk_ref clk_div rst_n]
//   + [ratio4 ratio3 ratio2 ratio1 ratio0
//   +  k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] null dut
//   .model dut d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=20p
//
// (This order was run: tests/rtl/cosim_smoke.sp decodes ratio 16/17 and k from it.)
//
//   clk_ref : the 250 MHz reference; k is loaded on its falling edge.
//   clk_div : phi0, the divider edge retimed to the VCO; the accumulator and ratio update on
//             its rising edge.
//   rst_n   : asynchronous, active low.
//
// Parameters (set at compile time, loop_cosim being the root module):
//   iverilog -g2012 -s loop_cosim -P loop_cosim.N=16 -P loop_cosim.F=8192 \
//            -P loop_cosim.K_LAG=0 -o loop.vvp rtl/*.sv
//   N     : integer part, 12..24 (5 bits).
//   F     : fraction word, F / 2^16 (8192 = 1/8, 1024 = 1/64).
//   K_LAG : clk_div cycles by which k follows the ratio, 0..2. 0 when the divider takes the
//           ratio presented after edge m-1 for the cycle m-1 -> m; 1 when it takes it one
//           cycle later, and so on.
//
// Timing. dout follows the registers with no delay here. The clock-to-output time of the
// registers (20 ps) is d_cosim's own output delay, set in the model: delay=20p (it is 1 ns
// unless set). A delay written in this module would make Icarus schedule events of its own,
// and ngspice, when it rejects a time step after one, cannot take Icarus back in time
// ("time reversal in Icarus Shim VPI"); the delay of the model is applied by ngspice itself.

module loop_cosim #(
    parameter int N     = 16,
    parameter int F     = 8192,
    parameter int K_LAG = 0
) (
    input  logic [2:0]  din,
    output logic [20:0] dout
);

    logic        clk_ref, clk_div, rst_n;
    logic [4:0]  ratio;
    logic signed [3:0] carry;
    logic [15:0] residue;
    logic [4:0]  q;
    logic [15:0] k;

    assign clk_ref = din[2];
    assign clk_div = din[1];
    assign rst_n   = din[0];

    frac_acc #(
        .RES_LAG   (K_LAG),
        .RST_RATIO (N[4:0])
    ) u_acc (
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .n       (N[4:0]),
        .f       (F[15:0]),
        .phase   (18'sd0),    // no dither: the trim is not in this top
        .ratio   (ratio),
        .carry   (carry),
        .residue (residue),
        .phi     ()
    );

    residue_mod u_mod (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .residue (residue),
        .gain    (10'd512),   // unity until the DAC-gain trim drives it
        .corr    (8'sd0),     // no shape correction until the lookup table drives it
        .q       (q),
        .k       (k)
    );

    assign dout = {ratio, k};

endmodule
