`timescale 1ps/1ps
// fast_lock: the fast-lock mode of a channel hop (gear shifting).
//
// A channel hop (a channel committed: a write of CHAN_F taken, hop, one cycle) arms the mode; when the sequencer
// next releases the loop (released: its state SETTLE, after RESET, or after band search when
// the band is not overridden) fast goes to 1 for `cycles` reference cycles, then back to 0.
// While fast = 1 deltatile_ctrl drives the pump at the code FAST_ICODE in place of the band's,
// and the lpf cell's switch puts R5 across R1 (xschem/cells/lpf.sch): about 2.2 times the
// current and a quarter of R1, so the filter's zero moves about four times faster with the
// damping near 0.8, and the phase error that the hop leaves pays back along that zero rather
// than along the slow one (docs/failures/model-settle-slow-zero.md). Both come back together.
// The phase-domain model runs the same sequence (model/pll.py, FastLock: `cycles` comparisons
// from the hop, then the band's code and R1).
//
// Not armed by reset: a cold start goes through band search and its own settling; the loop
// bench, which starts near lock with the band override set from reset, sees fast = 0 throughout.
// en = 0 (CTRL.FAST_EN) clears the mode at once and arms nothing; cycles = 0 arms nothing.
// A new hop while fast = 1 ends the mode and arms it again for the new channel's release.
//
// Clock: the falling edge of clk_ref, as the sequencer and the output registers, half a
// reference period after the comparison. Reset (asynchronous, active low): idle, fast = 0.

module fast_lock (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,          // CTRL.FAST_EN
    input  logic       hop,         // one-cycle pulse from regs: a channel committed
    input  logic       released,    // the sequencer is in SETTLE (the loop pulls in)
    input  logic [7:0] cycles,      // FAST.CYCLES: reference cycles in the fast mode
    output logic       fast
);

    logic       armed;
    logic [7:0] left;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            armed <= 1'b0;
            left  <= '0;
            fast  <= 1'b0;
        end else if (!en) begin
            armed <= 1'b0;
            left  <= '0;
            fast  <= 1'b0;
        end else if (hop) begin
            // the sequencer restarts on the same write; wait for its release
            armed <= (cycles != 8'd0);
            left  <= '0;
            fast  <= 1'b0;
        end else if (armed && released) begin
            armed <= 1'b0;
            left  <= cycles - 8'd1;
            fast  <= 1'b1;
        end else if (fast) begin
            if (left == 8'd0) fast <= 1'b0;
            else left <= left - 8'd1;
        end
    end

endmodule
