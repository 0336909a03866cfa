* deltatile_core: the analog core of deltatile, as the loop deck instantiates it.
*
* Topology (spec/blocks.md and docs/blocks.md):
*   ref -> drv (reference input buffer) -> pfddac.ref
*   pfddac.cp -> lpf.cp; lpf.vctrl -> vco.vctrl; vco.osc -> outbuf -> clk_out (the tile's clock root)
*   vco.osc -> mmd.clk -> mmd.div -> retime.d; retime.clk = osc; retime.phi0/phi1 -> pfddac
*   bias (icode) -> vbn, vbp -> pfddac; bias.vbd (its reference's PMOS gate, which icode does not
*   move) -> pfddac.vbd, the bias of the PFD's reset delay
* Ports: the reference; the logic's outputs (ratio, k), each already through a drvi inverter in
* the deck, and the static codes (band, icode, hold, fast), tied to the rails in the loop deck; the retimed divider edge phi0 (the logic's clk_div) and the bang-bang
* sample bb back to the logic; the clock output; supplies last.
* Inner nets that benches probe: xcore.osc, xcore.vctrl, xcore.cp, xcore.div, xcore.phi1,
* xcore.vbn, xcore.vbp, xcore.refb (the buffered reference).
* Every net here is a port of at least one leaf cell, so each carries the leaves' {wire_c}.
.subckt deltatile_core ref ratio0 ratio1 ratio2 ratio3 ratio4
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ band0 band1 band2 icode0 icode1 icode2 icode3 hold fast phi0 bb clk_out vdd vss
* The reference input buffer: the reference reaches the PFD through the same buffer leaf that
* carries the logic's outputs, so the PFD sees kit-transistor edges whatever drives the pin.
xrefbuf ref refb vdd vss drv
xvco vctrl band0 band1 band2 osc vdd vss vco
xbuf osc clk_out vdd vss outbuf
xmmd osc ratio0 ratio1 ratio2 ratio3 ratio4 div vdd vss mmd
xret osc div phi0 phi1 vdd vss retime
xpd refb phi0 phi1 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 vbn vbp vbd cp bb vdd vss pfddac
xlpf cp vctrl hold fast vdd vss lpf
xbias icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss bias
.ends deltatile_core
