* vco: the deltatile ring oscillator, the level above its leaf cells.
*
* Topology. Three vco_stage instances in a ring (osc -> n2 -> n3 -> osc), each a current-starved
* LVT inverter starved on both sides: the NMOS side from vctrl directly, the PMOS side from vbp,
* which the replica vco_bias makes from vctrl. band_bank puts its 3-bit binary switched
* capacitors on all three stage nodes alike; band = 000 switches every capacitor in and is the
* lowest band, band = 111 the highest; band0 is the LSB.
*
* Ports: vctrl (control voltage from the loop filter; gates only), band0..band2 (static band bits
* from the logic, through its drivers), osc (the ring node that the output buffer, the divider's
* first cell and both retime flops take; it is the input of the first stage), vdd, vss.
*
* Loads: osc drives a few fF of gates against about 50 fF of its own node capacitance, so the
* loads hardly move the frequency or the duty. vctrl carries 80 gate fins (about 8 fF) and no DC
* current.
*
* Start-up: a ring's DC operating point is its metastable point. A transient deck starts it with
* an initial condition on osc (for example .ic of osc to 0); the ring bench does so.
*
* Simulated: the ring bench (benches/ring.tcl) sweeps every band over the control window at each
* corner and temperature; figures are in its output, not here. Every net in this file is a port
* of a leaf cell, so the leaf cells' wire loads cover it.

.subckt vco vctrl band0 band1 band2 osc vdd vss
xbias vctrl vbp vdd vss vco_bias
xs1 osc n2 vctrl vbp vdd vss vco_stage
xs2 n2 n3 vctrl vbp vdd vss vco_stage
xs3 n3 osc vctrl vbp vdd vss vco_stage
xbank osc n2 n3 band0 band1 band2 vdd vss band_bank
.ends vco
