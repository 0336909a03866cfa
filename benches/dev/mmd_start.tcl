#!/usr/bin/env tclsh
# Development check: the first divider cycle from the start of a deck, with the ratio bits from
# drivers tied to the rails (as in the preset's ring decks) and from the logic through d_cosim and
# the drvi drivers (as in the loop deck), at each integer channel N.
#
# Usage (in the project's root, after `make netlist spiceinit`):
#   tclsh benches/dev/mmd_start.tcl HEADER NETLIST DIR BAND VCTRL ?ic|noic? ?N ...?
# HEADER and NETLIST as signoff writes them (a run folder's header.spice and cells.spice), DIR a
# scratch folder. The ring is the preset's ring deck at BAND and VCTRL (the lpf cell between the
# control source and the vco, outbuf into 25 fF, the divider, the retimer, 0.5 fF on phi0 and
# phi1, the start's initial conditions), 6 ns long. With `ic` (the default) the divider's ratio
# gates start closed on the bits of N (loopdeck::mmd_ic); with `noic` they start from uic.
# In the logic's variant, rtl/ctrl_cosim.sv compiled with N, F = 0 and the band, in reset for
# 0.3 ns (the loop deck's reset), the reference held low; its ratio bits reach the divider through
# the loop deck's dac_bridge and drvi drivers. Prints, for each N, the first rising edge of phi0
# after 1 ns in both variants and their difference (the lock probe requires 0.15 ns or less).
set root [pwd]
foreach part {benches/lib/deck.tcl benches/lib/measure.tcl benches/lib/loopdeck.tcl} { source [file join $root $part] }
lassign $argv header netlist dir band vc mode
set chans [lrange $argv 6 end]
if {$mode eq ""} { set mode ic }
if {$chans eq {}} { set chans {12 13 14 15 16 17 18 19 20 21 22 23 24} }
set header [file normalize $header]
set netlist [file normalize $netlist]
file mkdir $dir
set dir [file normalize $dir]
if {![info exists env(SPICE_USERINIT_DIR)]} { set env(SPICE_USERINIT_DIR) [file join $root build spice] }
set vdd [deck::header_vdd $header]
set half [expr {$vdd / 2.0}]

proc deck_text {n source} {
    global header netlist root vdd half band vc mode
    set text "* mmd start: N $n, bits from $source\n"
    foreach path [list $header $netlist] { append text ".include \"$path\"\n" }
    foreach block {vco mmd retime} { append text ".include \"[file join $root spice $block.sp]\"\n" }
    append text "vdd vdd 0 {vdd}\n"
    set bits {}
    foreach b {0 1 2} { lappend bits [loopdeck::rail [expr {($band >> $b) & 1}]] }
    append text "vc vcs 0 $vc\nxlpf vcs vctrl 0 vdd 0 lpf\n"
    append text "xvco vctrl [join $bits] osc vdd 0 vco\n"
    append text "xbuf osc clk_out vdd 0 outbuf\ncload clk_out 0 25f\n"
    if {$source eq "rails"} {
        foreach b {0 1 2 3 4} { append text "xdr$b [loopdeck::rail [expr {!(($n >> $b) & 1)}]] ratio$b vdd 0 drvi\n" }
    } else {
        # The loop deck's path: the logic's outputs through dac_bridge (the complement) and drvi.
        append text "vref ref 0 0\nvbb bb 0 0\nvrst rstsrc 0 pwl(0 0 0.3n 0 0.32n {vdd})\n"
        append text ".model adcb adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12\n"
        append text ".model dacb dac_bridge out_low=$vdd out_high=0 t_rise=20p t_fall=20p\n"
        append text "aadc \[ref phi0 rstsrc bb\] \[d_clkref d_clkdiv d_rstn d_bb\] adcb\n"
        set outs {}
        foreach b {4 3 2 1 0} { lappend outs d_r$b }
        for {set b 15} {$b >= 0} {incr b -1} { lappend outs d_k$b }
        foreach x {b2 b1 b0 i3 i2 i1 i0 hold locked calf} { lappend outs d_$x }
        append text "alogic \[d_clkref d_clkdiv d_rstn d_bb\] \[[join $outs]\] null logic\n"
        append text ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"mmd_start_$n.vvp\"\] delay=20p\n"
        append text "adac \[d_r4 d_r3 d_r2 d_r1 d_r0\] \[a_r4 a_r3 a_r2 a_r1 a_r0\] dacb\n"
        foreach b {0 1 2 3 4} { append text "xdr$b a_r$b ratio$b vdd 0 drvi\n" }
    }
    append text "xmmd osc ratio0 ratio1 ratio2 ratio3 ratio4 div vdd 0 mmd\n"
    append text "xret osc div phi0 phi1 vdd 0 retime\n"
    append text "cphi0 phi0 0 0.5f\ncphi1 phi1 0 0.5f\n"
    append text ".ic v(vdd)=$vdd v(vctrl)=$vc v(osc)=0 v(xvco.n2)=$vdd v(xvco.n3)=0 v(phi0)=0 v(phi1)=0"
    foreach ff {x0 x1} { append text " v(xret.$ff.qb)=$vdd v(xret.$ff.r_y)=$vdd v(xret.$ff.x)=$vdd v(xret.$ff.n1)=$vdd" }
    append text "\n"
    if {$mode eq "ic"} { append text "[loopdeck::mmd_ic xmmd. $n $vdd $netlist [file join $root spice mmd.sp]]\n" }
    append text "$loopdeck::options\n"
    append text ".tran 1p 6n 0 3.333e-12 uic\n"
    append text ".meas tran tphi when v(phi0)=$half td=1n rise=1\n"
    append text ".meas tran tosc1 when v(osc)=$half rise=5\n"
    append text ".meas tran tosc2 when v(osc)=$half rise=13\n"
    append text ".end\n"
    return $text
}

set worst 0.0
foreach n $chans {
    exec iverilog -g2012 -I [file join $root rtl] -s ctrl_cosim -P ctrl_cosim.N=$n -P ctrl_cosim.F=0 -P ctrl_cosim.K_LAG=1 -P ctrl_cosim.BAND=$band -o [file join $dir mmd_start_$n.vvp] {*}[glob [file join $root rtl *.sv]]
    set row {}
    foreach source {rails logic} {
        set name mmd_start_${mode}_${n}_$source
        deck::spit [file join $dir $name.sp] [deck_text $n $source]
        set log [deck::ngspice $dir $name.sp]
        lappend row [deck::measured $log tphi]
        set tv [expr {([deck::measured $log tosc2] - [deck::measured $log tosc1]) / 8.0}]
    }
    lassign $row tr tl
    set d [expr {$tl - $tr}]
    if {abs($d) > abs($worst)} { set worst $d }
    puts [format "N %2d (%s): first divider edge after 1 ns %.4f ns (rails), %.4f ns (logic), difference %+.4f ns = %+.2f VCO periods" $n $mode [expr {$tr * 1e9}] [expr {$tl * 1e9}] [expr {$d * 1e9}] [expr {$d / $tv}]]
}
puts [format "largest difference %+.4f ns" [expr {$worst * 1e9}]]
