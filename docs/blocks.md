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
| Loop filter | `lpf` | `cp vctrl hold vdd vss` | R1 in series with C1, in parallel with C2, from cp; R2 (100 ohm) joins cp to vctrl. hold = 1 pulls vctrl to about vdd/2 through a PMOS header and an NMOS footer, each with 1 kohm. |
| Bias | `bias` | `icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss` | Added port `vbd` (above). A weak-inversion beta multiplier with a resistor inside the cell; unit current I0 (icode + 1). |
| Output buffer | `outbuf` | `in out vdd vss` | Four tapered inverters into the 25 fF clock root. |
| Logic drivers | `drv` | `in out vdd vss` | Two inverters: each output bit of the logic, and the reference, reaches the core through one. |
| Whole core | `deltatile_core` (spice/deltatile_core.sp) | `ref ratio0..ratio4 k0..k15 band0 band1 band2 icode0..icode3 hold phi0 bb clk_out vdd vss` | The reference enters through a `drv` buffer inside the core. |

## Logic (built so far)

| Part | Module | Ports |
|---|---|---|
| Accumulator | `frac_acc` | `clk_div rst_n n[4:0] f[15:0]` in; `ratio[4:0] carry residue[15:0]` out |
| Residue modulator | `residue_mod` | `clk_ref rst_n residue[15:0] gain[9:0] corr` in; `q[4:0] k[15:0]` out; registers on the falling edge of clk_ref |
| Loop co-simulation top | `loop_cosim` | `din[2:0] = {clk_ref, clk_div, rst_n}`, `dout[20:0] = {ratio[4:0], k[15:0]}`; parameters N, F, K_LAG |

The rest of `deltatile_ctrl` (shape table, band search, DAC-gain trim, lock detection, sequencer,
registers) is not built yet; it stands in signoff/pending.
