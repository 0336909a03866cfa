`timescale 1ps/1ps
// band_search: the band search of deltatile.
//
// Algorithm
//   While run = 1 (the sequencer holds vctrl at its preset, hold = 1) the search tries each band
//   from 0 (the slowest) to 7. For each it waits BS_SETTLE reference cycles (the ring and the
//   divider settle in the new band; the accumulator keeps running, so the divider's mean ratio
//   is N + F), then counts the divider edges c_b over BS_WIN reference cycles (div_count, to
//   within one edge). In band b at the preset the VCO runs at (c_b / BS_WIN) (N + F) fref, so
//   e_b = c_b - BS_WIN is the band's frequency error at the preset in 1/BS_WIN of the channel.
//   The band with the smallest |e_b| is the one whose centre is nearest the channel (the first
//   of two equal ones). When even that one is off by more than BS_REACH counts (a band's centre
//   farther from the channel than BS_REACH / BS_WIN, beyond what its control range can take up),
//   no band reaches the channel: fail = 1, and the sequencer parks the loop.
//
// Parameters (defaults)
//   BS_SETTLE = 32 cycles (128 ns), BS_WIN = 256 cycles (1.02 us, 0.4 % a count),
//   BS_REACH = 64 counts (25 % of the channel), CW = 10 (div_count's width).
//   A whole search takes 8 x (BS_SETTLE + BS_WIN) = 2304 cycles, 9.2 us.
//
// Outputs: band is the band under trial while searching, then the result; done = 1 once the
// search has ended (with fail = 1 when no band reaches). run = 0 holds the result; a new
// run = 1 searches again from band 0.
// Clock: the falling edge of clk_ref. Reset (asynchronous, active low): band = RST_BAND, idle.

module band_search #(
    parameter int         BS_SETTLE = 32,
    parameter int         BS_WIN    = 256,
    parameter int         BS_REACH  = 64,
    parameter int         CW        = 10,
    parameter logic [2:0] RST_BAND  = 3'd0
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          run,
    input  logic [CW-1:0] div_cnt,   // from div_count
    output logic [2:0]    band,
    output logic          done,
    output logic          fail
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FIN} st_t;
    st_t st;

    logic [CW-1:0]       cyc;
    logic [CW-1:0]       c0;          // div_cnt at the start of the window
    logic [CW-1:0]       c;           // edges in the window (modulo 2^CW)
    logic signed [CW:0]  e;           // c - BS_WIN
    logic [CW:0]         mag;         // |e|
    logic [CW:0]         best_mag;
    logic [2:0]          best_band;

    assign c   = div_cnt - c0;
    assign e   = $signed({1'b0, c}) - $signed((CW+1)'(BS_WIN));
    assign mag = e[CW] ? (CW+1)'(-e) : (CW+1)'(e);

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            st        <= IDLE;
            band      <= RST_BAND;
            done      <= 1'b0;
            fail      <= 1'b0;
            cyc       <= '0;
            c0        <= '0;
            best_mag  <= '1;
            best_band <= 3'd0;
        end else if (!run) begin
            st <= IDLE;
        end else begin
            case (st)
                IDLE: begin
                    band     <= 3'd0;
                    done     <= 1'b0;
                    fail     <= 1'b0;
                    best_mag <= '1;
                    cyc      <= '0;
                    st       <= SETTLE;
                end
                SETTLE: begin
                    if (cyc == CW'(BS_SETTLE - 1)) begin
                        cyc <= '0;
                        c0  <= div_cnt;
                        st  <= COUNT;
                    end else cyc <= cyc + 1'b1;
                end
                COUNT: begin
                    if (cyc == CW'(BS_WIN - 1)) begin
                        cyc <= '0;
                        // the window ends at this sample: BS_WIN samples after c0
                        if (mag < best_mag) begin
                            best_mag  <= mag;
                            best_band <= band;
                        end
                        if (band == 3'd7) begin
                            if (mag < best_mag) begin
                                band <= band;
                                fail <= (mag > (CW+1)'(BS_REACH));
                            end else begin
                                band <= best_band;
                                fail <= (best_mag > (CW+1)'(BS_REACH));
                            end
                            done <= 1'b1;
                            st   <= FIN;
                        end else begin
                            band <= band + 1'b1;
                            st   <= SETTLE;
                        end
                    end else cyc <= cyc + 1'b1;
                end
                default: ;   // FIN: hold
            endcase
        end
    end

endmodule
