`timescale 1ps/1ps
// regs: the register block of deltatile, a plain synchronous write and read port.
//
// Port: on the rising edge of clk_ref, reg_we = 1 writes reg_wdata to the register at reg_addr;
// reg_rdata is the register at reg_addr, registered on the same edge (it shows the address of
// the cycle before). Unused addresses read 0 and ignore writes; read-only fields ignore writes.
// Every reset value is a working default: the loop runs from reset with no register written.
//
// Register map (address, name, bits, reset value, meaning):
//
//   0x00  CTRL       [0]   TRIM_EN      1       the DAC-gain trim (dac_trim.sv): a cold start
//                                               in the start-up sequence before lock is declared
//                                               (1048575 reference cycles, 4.19 ms, at the
//                                               channel's own fraction, the output on its
//                                               channel), then at N >= 21 in the background
//                                               while the loop is locked (STATUS.LOCKED), its
//                                               dither on (the accumulator's input, mean
//                                               frequency unchanged; off while lock is sought;
//                                               below N = 21 the word held, the dither off in
//                                               lock); channel writes
//                                               keep its word and skip the cold start; setting
//                                               it (0 -> 1) starts a new cold start
//                    [1]   DEM_EN       1       dynamic matching of the 16 units (rotation)
//                    [2]   LUT_EN       1       add the shape-mismatch table's correction
//                    [3]   BAND_OVR_EN  BAND_OVR_RST_EN  take BAND_OVR, skip band search
//                    [4]   ICODE_OVR_EN 0       take ICODE_OVR, not the per-band table
//                    [5]   FAST_EN      1       the fast-lock mode after a channel hop
//                                               (fast_lock.sv; 0 turns it off)
//                    [15]  RESTART      0       write 1: restart the sequence (reads 0)
//   0x01  CHAN_N     [4:0] N            N_RST (16)   integer part of the channel, 12..24
//   0x02  CHAN_F     [15:0] F           F_RST (0)    fraction word, F / 2^16. A write of CHAN_N
//                                               only stages N (no restart, the running channel
//                                               unchanged; CHAN_N reads the staged N); a write of
//                                               CHAN_F commits the channel: the staged N and this
//                                               F together, one word (chan_cross.sv takes both
//                                               into the divider at once), a restart and a hop;
//                                               when the staged N lies outside 12..24 (a ratio
//                                               the divider cannot take: 8..31 with the dither's
//                                               N - 4 .. N + 5) the commit is refused:
//                                               STATUS.CHAN_REFUSED set, the running channel
//                                               kept, no restart. CHAN_F reads the running F (the
//                                               last one committed), CHAN_RUN the running N
//   0x03  BAND_OVR   [2:0] BAND         BAND_OVR_RST (0)  band when BAND_OVR_EN
//   0x04  ICODE_OVR  [3:0] ICODE        7       pump-current code when ICODE_OVR_EN
//   0x05  GAIN       [9:0] GAIN         512     cancellation gain word (512 = 1.0) when the trim
//                                               is off; the cold start's starting point, and the
//                                               word kept when bb never toggled at its threshold
//                                               (DP_FAIL)
//   0x06  STATUS     [0]   LOCKED       (ro)    the loop is locked (lock_det, in state LOCKED)
//                    [1]   CAL_FAILED   (ro)    the sequence failed and parked the loop
//                    [2]   BAND_FAIL    (ro)    no band reaches the channel
//                    [3]   TRIM_FAIL    (ro)    the sequence failed in the trim: its cold start
//                                               saturated, or lock was lost in it (the cold
//                                               start or its CONFIRM cycles) COLD_MAX + 1 times
//                    [4]   LOCK_FAIL    (ro)    no lock within the sequencer's timeout, or a
//                                               loss of lock in LOCKED with RETRY.LOSS at
//                                               RETRY.MAX
//                    [5]   TRIM_SAT     (ro)    the cold start's result is at an end stop
//                    [6]   DP_FAIL      (ro)    in the cold start bb never toggled at its
//                                               threshold (the decision point outside the
//                                               comparisons' timing): GAIN kept, no tracking;
//                                               the loop goes on to lock; the next restart runs
//                                               a cold start again
//                    [7]   TRIM_DONE    (ro)    the trim's cold start has ended (it stays 1 while
//                                               the trim tracks, across channel writes; TRIM_EN
//                                               = 0 clears it, and so does any way out of the
//                                               sequencer's TRIM but LOCKED and an end stop:
//                                               a loss of lock, a restart, the word refused)
//                    [10:8] STATE       (ro)    the sequencer's state (seq.sv)
//                    [11]  FAST         (ro)    the fast-lock mode is on (fast to the core)
//                    [14:12] BAND_USED  (ro)    the band driven to the core
//                    [15]  CHAN_REFUSED (ro)    the last channel commit was refused (its N
//                                               outside 12..24); cleared by a commit taken
//   0x07  TRIM_GAIN  [9:0] (ro)         the gain word applied to the residue modulator now
//                                               (the trim's word while its cold start runs and
//                                               while its result is good: done, no TRIM_SAT, no
//                                               DP_FAIL; GAIN otherwise)
//   0x08 .. 0x0F  ICODE_B0 .. ICODE_B7  [3:0]  rtl/icode_table.svh (through the packed copy
//                                               rtl/icode_table_pkd.svh)   pump-current code of
//                                               each band (the per-band table)
//   0x10 .. 0x1F  LUT_0 .. LUT_15       [7:0]  0   shape-mismatch correction, signed, in
//                                               1/256 of a unit, for the residue's top 4 bits
//   0x20  FAST       [7:0] CYCLES       FAST_CYCLES_RST (185)  reference cycles of the fast-lock
//                                               mode after a hop (740 ns; 0: none)
//                    [11:8] ICODE       FAST_ICODE_RST (15)    the pump's code during it
//                                               (both chosen by the phase-domain model at tt,
//                                               ss and ff; model/pll.py reads these defaults)
//   0x22  RETRY      [3:0] MAX          RETRY_MAX_RST (3)  retries of a failed sequence (a band
//                                               search that failed, a LOCKWAIT time-out, a cold
//                                               start that saturated or lost lock COLD_MAX + 1
//                                               times) before the loop stays parked in FAIL
//                                               (seq.sv): 3 lets a cause that passes (a supply
//                                               or temperature step, a kick during acquisition)
//                                               clear in one retry with two to spare, and bounds
//                                               a cause that stays (no band reaches, the DAC's
//                                               gain out of the trim's range) to four sequences
//                                               before the loop is parked: some 0.6 ms when no
//                                               cold start runs (band search, SETTLE and the
//                                               LOCKWAIT time-out, 83 us, then FAIL_HOLD, 65.5
//                                               us, each), some 17 ms with one cold start in
//                                               each, 52 ms at most with COLD_MAX + 1; 0: no
//                                               retry (the park at the first failure). It
//                                               bounds the losses of lock in LOCKED as well
//                                               (LOSS): the loss after RETRY.MAX of them is
//                                               LOCK_FAIL, parked at once. Raised while
//                                               parked, a retry follows (after FAIL_HOLD)
//                    [7:4] LOSS         (ro)    losses of lock in LOCKED that went back to
//                                               LOCKWAIT, in the sequence now running; cleared
//                                               by a restart, a reset, a retry, and by LOCKED
//                                               held 16384 cycles (65.5 us, seq.sv's LOCK_HOLD)
//                                               in one stretch
//                    [11:8] COUNT       (ro)    retries made since the last restart or reset
//                    [13:12] COLD       (ro)    cold starts restarted (lock lost during the
//                                               trim's cold start) in the sequence now running
//                    [15]  PARKED       (ro)    in FAIL with no retry left (STATE 6, CAL_FAILED):
//                                               COUNT at MAX, or LOSS at MAX after a FAIL from
//                                               LOCKED
//   0x23  CHAN_RUN   [4:0] N            (ro)    the N of the running channel (the last commit
//                                               taken; its F reads at CHAN_F)
//
// A write to CTRL that sets RESTART or changes TRIM_EN or BAND_OVR_EN, a write to CHAN_F that
// commits a channel, and a write to BAND_OVR while BAND_OVR_EN is set restart the sequence
// (restart, one cycle; it also clears RETRY.COUNT and RETRY.LOSS and ends a park): a channel hop
// runs band search (unless overridden) and lock detection again; the trim keeps its word and
// tracks on (its cold start runs only after reset, after TRIM_EN is set, after a cold start that
// ended at an end stop or with DP_FAIL, or after one whose word the sequencer refused: a loss of
// lock or a restart in its TRIM). STATUS.LOCKED rises only after the cold start.
// A commit is also a hop (hop, one cycle), which arms the fast-lock mode and sends the channel
// to the divider (chan_cross.sv). A refused commit, and a write to CHAN_N alone, do neither.
// The product's start (no register written) runs the reset channel N_RST + F_RST / 2^16.
// Reset (asynchronous, active low): the values above.

module regs #(
    parameter logic [4:0]  N_RST           = 5'd16,
    parameter logic [15:0] F_RST           = 16'd0,
    parameter bit          BAND_OVR_RST_EN = 1'b0,
    parameter logic [2:0]  BAND_OVR_RST    = 3'd0,
    parameter int          FAST_CYCLES_RST = 185,
    parameter int          FAST_ICODE_RST  = 15,
    parameter int          RETRY_MAX_RST   = 3
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    // status in
    input  logic [15:0] status,
    input  logic [9:0]  trim_gain,
    input  logic [3:0]  retry_cnt,
    input  logic [3:0]  lol_cnt,
    input  logic [1:0]  cold_cnt,
    input  logic        parked,
    // fields out
    output logic        trim_en,
    output logic        dem_en,
    output logic        lut_en,
    output logic        band_ovr_en,
    output logic        icode_ovr_en,
    output logic        fast_en,
    output logic [7:0]  fast_cycles,
    output logic [3:0]  fast_icode,
    output logic [4:0]  n,            // the committed channel (N and F taken together)
    output logic [15:0] f,
    output logic        chan_refused, // STATUS.CHAN_REFUSED
    output logic [3:0]  retry_max,
    output logic [2:0]  band_ovr,
    output logic [3:0]  icode_ovr,
    output logic [9:0]  gain,
    output logic [31:0] icode_flat,   // band b in bits [4*b +: 4]
    output logic [127:0] lut_flat,    // entry i in bits [8*i +: 8]
    output logic        restart,      // one-cycle pulse, rising-edge domain
    output logic        hop           // one-cycle pulse: a channel committed
);

`include "icode_table_pkd.svh"

    logic [15:0] rd;
    logic [4:0]  n_s;                 // CHAN_N as staged
    logic        n_ok;                // the staged N lies within 12..24
    assign n_ok = (n_s >= 5'd12) && (n_s <= 5'd24);

    // A plain always @* (not always_comb): Icarus handles the constant selects of reg_addr in it
    // without its 'sensitive to all bits' message (docs/failures/logic-icarus-const-select.md).
    always @* begin
        rd = 16'd0;
        if (reg_addr[7:3] == 5'b00001)      rd = {12'd0, icode_flat[4*reg_addr[2:0] +: 4]};
        else if (reg_addr[7:4] == 4'b0001)  rd = {8'd0, lut_flat[8*reg_addr[3:0] +: 8]};
        else case (reg_addr)
            8'h00: rd = {10'd0, fast_en, icode_ovr_en, band_ovr_en, lut_en, dem_en, trim_en};
            8'h01: rd = {11'd0, n_s};
            8'h02: rd = f;
            8'h03: rd = {13'd0, band_ovr};
            8'h04: rd = {12'd0, icode_ovr};
            8'h05: rd = {6'd0, gain};
            8'h06: rd = {chan_refused, status[14:0]};
            8'h07: rd = {6'd0, trim_gain};
            8'h20: rd = {4'd0, fast_icode, fast_cycles};
            8'h22: rd = {parked, 1'b0, cold_cnt, retry_cnt, lol_cnt, retry_max};
            8'h23: rd = {11'd0, n};
            default: rd = 16'd0;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            trim_en      <= 1'b1;
            dem_en       <= 1'b1;
            lut_en       <= 1'b1;
            band_ovr_en  <= BAND_OVR_RST_EN;
            icode_ovr_en <= 1'b0;
            fast_en      <= 1'b1;
            fast_cycles  <= FAST_CYCLES_RST[7:0];
            fast_icode   <= FAST_ICODE_RST[3:0];
            n            <= N_RST;
            n_s          <= N_RST;
            f            <= F_RST;
            chan_refused <= 1'b0;
            retry_max    <= RETRY_MAX_RST[3:0];
            band_ovr     <= BAND_OVR_RST;
            icode_ovr    <= 4'd7;
            gain         <= 10'd512;
            icode_flat   <= ICODE_PACKED;
            lut_flat     <= '0;
            restart      <= 1'b0;
            hop          <= 1'b0;
            reg_rdata    <= 16'd0;
        end else begin
            reg_rdata <= rd;
            restart   <= 1'b0;
            hop       <= 1'b0;
            if (reg_we) begin
                if (reg_addr[7:3] == 5'b00001)
                    icode_flat[4*reg_addr[2:0] +: 4] <= reg_wdata[3:0];
                else if (reg_addr[7:4] == 4'b0001)
                    lut_flat[8*reg_addr[3:0] +: 8] <= reg_wdata[7:0];
                else case (reg_addr)
                    8'h00: begin
                        trim_en      <= reg_wdata[0];
                        dem_en       <= reg_wdata[1];
                        lut_en       <= reg_wdata[2];
                        band_ovr_en  <= reg_wdata[3];
                        icode_ovr_en <= reg_wdata[4];
                        fast_en      <= reg_wdata[5];
                        restart      <= reg_wdata[15] || (reg_wdata[0] != trim_en)
                                        || (reg_wdata[3] != band_ovr_en);
                    end
                    8'h01: n_s <= reg_wdata[4:0];
                    8'h02: if (n_ok) begin
                               n <= n_s; f <= reg_wdata; restart <= 1'b1; hop <= 1'b1;
                               chan_refused <= 1'b0;
                           end else chan_refused <= 1'b1;
                    8'h03: begin band_ovr <= reg_wdata[2:0]; restart <= band_ovr_en; end
                    8'h04: icode_ovr <= reg_wdata[3:0];
                    8'h05: gain      <= reg_wdata[9:0];
                    8'h20: begin fast_cycles <= reg_wdata[7:0]; fast_icode <= reg_wdata[11:8]; end
                    8'h22: retry_max <= reg_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

endmodule
