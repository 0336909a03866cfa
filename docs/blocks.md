# deltatile blocks and ports, as built

The project's copy of the block contract. It follows the specification's blocks page, and records
each port or cell that the design added. Ports are in netlist order, supplies last.

## Analog blocks

| Block | Cell(s) | Ports | Notes |
|---|---|---|---|
| Ring VCO | `vco` (spice/vco.sp) above `vco_stage` x3, `vco_bias` and `band_bank` | `vctrl band0 band1 band2 osc vdd vss` | Added leaf `vco_bias`: the replica that makes the PMOS starving bias vbp from vctrl. band = 000 is the lowest band; band0 is the LSB. osc is the input of the first stage. |
| Divider | `mmd` (spice/mmd.sp) above `div23` x3, `mmd_last` and `mmd_negff` | `clk ratio0 ratio1 ratio2 ratio3 ratio4 div vdd vss` | `mmd_last` is the fourth 2/3 cell with the range extension (ratio4 = 0 bypasses it: 8 to 15); `mmd_negff` moves div onto the VCO's falling edge, half a period from the retimer's sampling edge. The ratio presented during cycle n sets the length of cycle n+1: ratio3 and ratio4 are taken 7 VCO periods, ratio2 3 periods and ratio1, ratio0 1 period before the end of the cycle. |
| Retimer | `retime` (spice/retime.sp) above `retime_ff` x2 | `clk d phi0 phi1 vdd vss` | TSPC flops with an output inverter. |
| PFD/DAC | `pfddac` (spice/pfddac.sp) above `pfd`, `dac_unit` x16 and `up_src` | `ref phi0 phi1 k0 ... k15 vbn vbp vbd cp bb vdd vss` | Added port `vbd`: the bias of the PFD's reset delay, from the bias reference (icode does not move it), so that the up pulse stays near 500 ps over corners. Unit i conducts while dn0 and (dn1 or not k_i). bb = 1 when the reference edge came before phi0 delayed by a replica of the up pulse width, held for one reference period. |
| Loop filter | `lpf` | `cp vctrl hold fast vdd vss` | R1 in series with C1, in parallel with C2, from cp; R2 (1 kohm) joins cp to vctrl, and C3 from vctrl to vss (a pole at 100 MHz). hold = 1 pulls vctrl to about vdd/2 through a PMOS header and an NMOS footer, each with 1 kohm. Added port `fast` (the fast-lock mode of a channel hop, from the logic): fast = 1 puts R5 (800 ohm) and a transmission gate across R1, so that R1 is about half of itself while the pump runs at the fast code. |
| Bias | `bias` | `icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss` | Added port `vbd` (above). A weak-inversion beta multiplier of two threshold flavours (nmos_rvt against nmos_slvt) with a resistor inside the cell, its reference current +11 % from -40 to 125 C; unit current I0 (icode + 1). |
| Output buffer | `outbuf` | `in out vdd vss` | Four tapered inverters into the 25 fF clock root. |
| Logic drivers | `drv` | `in out vdd vss` | Two inverters: each output bit of the logic, and the reference, reaches the core through one. |
| Whole core | `deltatile_core` (spice/deltatile_core.sp) | `ref ratio0..ratio4 k0..k15 band0 band1 band2 icode0..icode3 hold fast phi0 bb clk_out vdd vss` | The reference enters through a `drv` buffer inside the core. `fast` goes to the lpf cell. |

## Logic (built so far)

| Part | Module | Ports |
|---|---|---|
| Accumulator | `frac_acc` | `clk_div rst_n n[4:0] f[15:0] phase[17:0]` in (phase: the trim's dither phase, taken whole each divider cycle); `ratio[4:0] carry residue[15:0] phi[17:0]` out (phi: the phase taken, beside the residue) |
| Residue modulator | `residue_mod` | `clk_ref rst_n residue[15:0] gain[9:0] corr` in; `q[4:0] k[15:0] q_next[4:0]` out; registers on the falling edge of clk_ref (q_next: the q its next edge loads, for dyn_match) |
| Shape-mismatch table | `shape_lut` | `en residue[15:0] table_flat[127:0]` in; `corr[7:0]` (signed) out; combinational |
| Dynamic matching | `dyn_match` | `clk_ref rst_n en q_next[4:0]` in; `k[15:0]` out (rotated thermometer) |
| Divider-edge counter | `div_count` | `clk_div clk_ref rst_n` in; `cnt[9:0]` out (Gray, synchronised to clk_ref) |
| Band search | `band_search` | `clk_ref rst_n run div_cnt[9:0]` in; `band[2:0] done fail` out |
| DAC-gain trim | `dac_trim` | `clk_ref rst_n run bb residue[15:0] gain_init[9:0]` in; `gain[9:0] cal_f f_cal[15:0] done sat dp_fail` out (while cal_f, the accumulator takes the calibration fraction f_cal) |
| Lock detection | `lock_det` | `clk_ref rst_n en bb div_cnt[9:0] dith tpos[19:0]` in (dith: the trim's dither runs; tpos: the trim's tracker T, signed); `locked slip` out |
| Start-up sequencer | `seq` | `clk_ref rst_n restart band_ovr_en trim_en bs_done bs_fail trim_done trim_ok trim_fail ld_locked dither_quiet taken0 chan_busy retry_max[3:0]` in (trim_ok: the trim done with neither sat nor dp_fail, no cold start needed; dither_quiet: the trim's dither has ended; taken0: the phase that frac_acc has taken reads 0; chan_busy: a committed channel not yet in the divider; retry_max: RETRY.MAX); `st[2:0] bs_run trim_run trim_live trim_clr ld_en ld_cnt_only hold locked cal_failed parked retry_cnt[3:0] lol_cnt[3:0] cold_cnt[1:0] f_band f_trim f_lock` out (trim_live: trim_run one cycle late, the trim's own word on the residue; trim_clr: one cycle, the cold start's word refused; lol_cnt: RETRY.LOSS, the losses of lock in LOCKED); parameters SETTLE, LOCK_TIMEOUT, FAIL_HOLD, COLD_MAX (0..3), CONFIRM, CROSS_WAIT, LOCK_HOLD, RST_RELEASED |
| Fast lock | `fast_lock` | `clk_ref rst_n en hop released cycles[7:0]` in; `fast` out: armed by a channel write (hop), 1 for `cycles` reference cycles from the loop's next release (the sequencer's SETTLE) |
| Registers | `regs` | `clk_ref rst_n reg_we reg_addr[7:0] reg_wdata[15:0] status[15:0] trim_gain[9:0] retry_cnt[3:0] lol_cnt[3:0] cold_cnt[1:0] parked` in; `reg_rdata[15:0]`, the fields and `hop` (a channel committed) out (the map is in regs.sv; CTRL.FAST_EN and FAST = {ICODE, CYCLES} at 0x20 added for the fast-lock mode; RETRY at 0x22 = {PARKED, COLD, COUNT, LOSS, MAX}, LOSS [7:4] the losses of lock in LOCKED, cleared by a restart, a reset, a retry and 16384 cycles of LOCKED in one stretch) |
| Crossing capture | `cdc_capture` | `clk rst_n en d[W-1:0]` in; `q[W-1:0]` out; parameters W, RST, FALL (0: clk's rising edge, 1: its falling edge): a plain bank of W flops with an enable and an asynchronous reset to RST, every flop whose input comes from the other clock domain (u_chan.u_word, u_chan.u_r1, u_chan.u_a1, u_cnt.u_s1, u_phase_d, u_res_q, u_phi_q, u_corr_q); the logic bench compiles a model of the same name and ports in its place (benches/logic/cdc_capture.sv) |
| Whole logic | `deltatile_ctrl` | `clk_ref clk_div rst_n bb reg_we reg_addr[7:0] reg_wdata[15:0]` in; `ratio[4:0] k[15:0] band[2:0] icode[3:0] hold fast locked cal_failed reg_rdata[15:0]` out (added `fast`: to the lpf cell; icode is FAST.ICODE while it is 1); parameters N_RST, F_RST, BAND_RST, K_LAG |
| Loop co-simulation top | `ctrl_cosim` | `din[3:0] = {clk_ref, clk_div, rst_n, bb}`, `dout[31:0] = {ratio[4:0], k[15:0], band[2:0], icode[3:0], hold, fast, locked, cal_failed}`; parameters N, F, BAND, K_LAG |
| Loop co-simulation top (first loop) | `loop_cosim` | `din[2:0] = {clk_ref, clk_div, rst_n}`, `dout[20:0] = {ratio[4:0], k[15:0]}`; parameters N, F, K_LAG |

The logic includes `icode_table_pkd.svh` (the per-band table packed for Icarus, generated from
rtl/icode_table.svh by scripts/icode_pack.py): compile with `-I rtl`.
