# The ring's deck as the ring bench (benches/ring.tcl) and the duty bench (benches/duty.tcl) run
# it: the vco with its band bits and its loads, as circuit lines for one band and control voltage.

namespace eval ring {}

# The load on osc, as in the loop: outbuf into the tile's 25 fF clock root, the divider (its first
# cell's clock input and its output flop; ratio 16 through drv buffers tied to the rails) and the
# retimer's two flops.
proc ring::osc_load {} {
    return {* osc load: outbuf into 25 fF, the mmd at ratio 16 and the retimer
xbuf osc clk_out vdd vss outbuf
cclk clk_out vss 25f
xdr0 vss ratio0 vdd vss drv
xdr1 vss ratio1 vdd vss drv
xdr2 vss ratio2 vdd vss drv
xdr3 vss ratio3 vdd vss drv
xdr4 vdd ratio4 vdd vss drv
xmmd osc ratio0 ratio1 ratio2 ratio3 ratio4 div vdd vss mmd
xret osc div phi0 phi1 vdd vss retime
}
}

# The circuit of one band at control voltage VC (volts): the supplies, vctrl from an ideal source
# (in the loop the filter's C2, 10.4 pF, holds it; a source behind 1 kohm and 20 fF made vctrl a
# node of its own on which transients stopped, docs/failures/ring-vctrl-timestep.md), the band
# bits through drv buffers each tied to a rail (as the logic's outputs reach the core), the vco,
# and osc_load.
proc ring::circuit {band vc} {
    if {![string is integer -strict $band] || $band < 0 || $band > 7} { return -code error "ring: no band $band" }
    set text "vdd vdd 0 {vdd}\nvss vss 0 0\nvc vctrl vss dc $vc\n"
    foreach k {0 1 2} {
        append text "xdb$k [expr {($band >> $k) & 1 ? {vdd} : {vss}}] band$k vdd vss drv\n"
    }
    append text "xvco vctrl band0 band1 band2 osc vdd vss vco\n"
    append text [ring::osc_load]
    return $text
}
