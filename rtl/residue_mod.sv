`timescale 1ps/1ps
// residue_mod: residue modulator of deltatile, the digital half of the PFD/DAC.
//
// Structure
//   The PFD/DAC has 16 unit down-current elements. Unit i is steered by the late divider
//   phase phi1 when k[i] = 1, else by phi0, so q units on phi1 move the mean down edge late
//   by q / 16 of a VCO period. The accumulator residue says how early the divider edge is,
//   in fractions of a VCO period, so the split that cancels it is
//
//       x = 16 * (residue / 2^16) * (gain / 2^GAIN_FRAC) + corr / 2^CORR_FRAC     (units)
//
//   The gain word is the DAC-gain trim (unity = 2^GAIN_FRAC); corr is the shape-mismatch
//   pre-correction from the lookup table (Meninger, "Low Phase Noise, High Bandwidth
//   Frequency Synthesis Techniques", section 4.2.5), signed, in 1/2^CORR_FRAC of a unit.
//
//   x is quantized to an integer q in 0..16 by a first-order error-feedback sigma-delta
//   on the bits below the unit (the same thesis, section 4.2.1: the noise-shaped PFD/DAC,
//   whose one extra level is why there are 16 units and 17 levels):
//
//       v      = x + e          e: the fraction left over from the previous cycle, 0 <= e < 1
//       q      = floor(v), saturated to 0..16
//       e_next = v - floor(v)
//
//   Over any run of cycles the sum of q equals the sum of x to within one unit (the start
//   and end values of e), so the mean of q is the exact mean of x; |q - x| < 1 each cycle.
//   When x is an integer (F = 1/8 at unity gain: x = 2 * j) e stays 0 and q = x exactly.
//   Saturation keeps only the fraction of v, so e never winds up.
//
//   k is the thermometer of q: k[i] = 1 for i < q. k and q are registers, so the unit
//   switch drivers see clean flop outputs. q_next (the value the next falling edge loads) is
//   an output too, so that dyn_match can load its rotated k on the same edge. e12, the top 12
//   bits of e (the remainder after the last split, in 1/4096 of a unit), goes to the DAC-gain
//   trim: the split's error q - x = e_before - e_after is driven by the residue, and the trim's
//   regressor takes the remainder out of the residue (rtl/dac_trim.sv).
//
// Clock
//   All registers take the FALLING edge of clk_ref, written here as negedge clk_ref. The
//   comparison happens at the rising edge of clk_ref; half a reference period later no unit
//   conducts, and k for the next comparison is loaded. Using the falling edge of the same
//   clock net (rather than a separately inverted clock port) keeps one clock for the flow's
//   clock tree and lets timing see the half-cycle relation to the clk_ref domain directly.
//   The residue comes from the clk_div domain (rising edge of phi0, which in lock sits near
//   the rising edge of clk_ref), so it has been stable for about half a reference period
//   when it is sampled.
//
// Widths (defaults)
//   residue  16 bits, full scale = one VCO period.
//   gain     GAIN_W = 10 bits unsigned, GAIN_FRAC = 9: 512 = 1.0, range 0 .. 1.998 in
//            steps of 1/512 (0.2 % trim steps, room for a DAC gain error up to x2).
//   corr     CORR_W = 8 bits signed, CORR_FRAC = 8: +-0.5 unit in steps of 1/256 unit.
//   product  16 + GAIN_W = 26 bits, exact; its fraction below the unit has
//            FB = 16 - 4 + GAIN_FRAC = 21 bits (16 units = 2^4), all kept in e, so the
//            mean of q is exact, not rounded.
//   v        VW = widest term + 3 bits: sign, and the sum of three terms.
//   q        5 bits, 0..16.
//
// Reset (asynchronous, active low): q = 0, k = 0 (every unit on phi0), e = 0.

module residue_mod #(
    parameter int GAIN_W    = 10,
    parameter int GAIN_FRAC = 9,
    parameter int CORR_W    = 8,
    parameter int CORR_FRAC = 8
) (
    input  logic                     clk_ref,   // reference; registers on its falling edge
    input  logic                     rst_n,     // asynchronous, active low
    input  logic [15:0]              residue,   // from frac_acc, clk_div domain
    input  logic [GAIN_W-1:0]        gain,      // cancellation gain, unity = 2^GAIN_FRAC
    input  logic signed [CORR_W-1:0] corr,      // shape correction, 1/2^CORR_FRAC unit
    output logic [4:0]               q,         // units steered to phi1, 0..16
    output logic [15:0]              k,         // thermometer of q
    output logic [4:0]               q_next,    // the q that the next falling edge loads
    output logic [11:0]              e12        // the remainder's top 12 bits (a register)
);

    // Fraction bits below one unit: residue / 2^16 * 16 * gain / 2^GAIN_FRAC.
    localparam int FB  = 16 - 4 + GAIN_FRAC;
    localparam int PW  = 16 + GAIN_W;                       // product width
    localparam int CW  = FB - CORR_FRAC + CORR_W;           // aligned correction width
    localparam int MW  = (PW > CW) ? ((PW > FB) ? PW : FB) : ((CW > FB) ? CW : FB);
    localparam int VW  = MW + 3;                            // signed sum width
    localparam int IW  = VW - FB;                           // signed integer part width

    logic [FB-1:0]          e;            // error-feedback state, the fraction below the unit
    logic [PW-1:0]          prod;
    logic signed [VW-1:0]   v;
    logic signed [IW-1:0]   ip;
    logic [15:0]            k_next;

    assign prod = residue * gain;
    assign v    = $signed({{(VW-PW){1'b0}}, prod})
                + ($signed({{(VW-CW){corr[CORR_W-1]}}, corr, {(FB-CORR_FRAC){1'b0}}}))
                + $signed({{(VW-FB){1'b0}}, e});
    assign ip   = v[VW-1:FB];
    assign e12  = e[FB-1 -: 12];

    // Saturate the integer part to the 17 levels of the PFD/DAC.
    assign q_next = ip[IW-1]                   ? 5'd0  :
                    (ip > $signed(IW'(16)))    ? 5'd16 :
                                                 ip[4:0];

    always_comb begin
        for (int i = 0; i < 16; i++)
            k_next[i] = (5'(i) < q_next);
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            e <= '0;
            q <= 5'd0;
            k <= 16'd0;
        end else begin
            e <= v[FB-1:0];
            q <= q_next;
            k <= k_next;
        end
    end

endmodule
