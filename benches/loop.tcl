#!/usr/bin/env tclsh
# The loop bench: the whole deltatile loop on transistors, the logic co-simulated from its
# SystemVerilog, near lock at one channel and one corner.
#
# What it does, in order (every step fails the bench when a simulation or a measurement fails):
#  1. Reads the run's environment: $SIGNOFF_HEADER (models, corner, parameters), $SIGNOFF_NETLIST
#     (the leaf cells as netlisted), $SIGNOFF_DIR (its run folder), $SIGNOFF_FRAC (the channel N+F).
#  2. Measures, at this corner, the pump's control window (benches/lib/pump_window.tcl) and the
#     ring with its real loads (outbuf and 25 fF, the divider at ratio N, the retimer): the band
#     whose mid-window frequency is nearest the channel, as band search picks it, and the control
#     voltage that gives (N+F) x 250 MHz in it. These preset the loop.
#  3. Runs the divider alone from the same initial state to find its first retimed edge, so that
#     the reference's first edge can be placed a known phase error after it.
#  4. Builds the loop deck: the reference as a 250 MHz source with 20 ps edges behind 200 ohm, the
#     core (spice/deltatile_core.sp: all seven blocks as transistors), the logic (rtl/, compiled by
#     Icarus and run by d_cosim) whose every output reaches the core through a drvi inverter leaf
#     (the bridge presents the complement), and the static codes (band, icode, hold) through drvi
#     inverters tied to a rail. It starts from the
#     preset codes and voltages, with the reference late by PHASE0 against the lock point.
#  5. Measures over the last 64 reference periods: lock_ppm (the absolute mean frequency error of
#     the VCO from its first to its last rising edge in that window, against (N+F) x 250 MHz) and
#     ref_spur_dbc (the 250 MHz sideband from the phase of those edges), and prints phase0_ps (the
#     phase error at the first comparison against the mean over the window), devices, sim_ns and
#     cpu_s. Writes loop_cycles.csv (one row a reference period) for the lock-transient plot.
#
# Figures are printed as `name = number`; lines that begin with '#' say what was run.

set root [pwd]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib pump_window.tcl]

set fref 250e6
set tref [expr {1.0 / $fref}]
# Run length, in reference periods: the settling of a 50 ps phase error and of the preset's
# residual frequency error (about 4 loop time constants at a 5 MHz bandwidth, 130 ns), then the
# 64-period window of the figures.
set settle_periods [expr {[info exists ::env(LOOP_SETTLE_PERIODS)] ? $::env(LOOP_SETTLE_PERIODS) : 56}]
set window_periods 64
# The reference's first edge comes this much after the lock point of the first comparison.
set phase0 150e-12
# Pump-current code of every band until the register table is set from band benches: the middle code.
set icode 7

set header [file normalize [deck::env SIGNOFF_HEADER]]
set netlist [file normalize [deck::env SIGNOFF_NETLIST]]
set dir [file normalize [deck::env SIGNOFF_DIR]]
set frac [deck::env SIGNOFF_FRAC]
if {![string is double -strict $frac]} { error "SIGNOFF_FRAC is not a number: $frac" }
set nint [expr {int(floor($frac))}]
if {$nint < 12 || $nint > 24} { error "channel $frac: the integer part must be 12 to 24" }
set fword [expr {int(round(($frac - $nint) * 65536.0))}]
if {$fword >= 65536} { error "channel $frac rounds to the next integer" }
set ratio [expr {$nint + $fword / 65536.0}]
set ftarget [expr {$ratio * $fref}]
set vdd [deck::header_vdd $header]
set tmax [expr {1.0 / (50.0 * $ftarget)}]
file mkdir $dir

puts "# channel $ratio (N = $nint, F = $fword / 65536), target [format %.6f [expr {$ftarget / 1e9}]] GHz, vdd $vdd V"

set includes [list $header $netlist]
foreach block {vco mmd retime pfddac deltatile_core} {
    lappend includes [file join $root spice $block.sp]
}

# ----------------------------------------------------------------------------- presets
lassign [pump_window $header $netlist $root $dir] vc_lo vc_hi
set vc_mid [expr {($vc_lo + $vc_hi) / 2.0}]
puts "# pump window $vc_lo to $vc_hi V"

# The ring with its loads at one band and control voltage: the frequency in Hz.
proc ring_frequency {band vc} {
    global dir includes vdd nint tmax
    set name ring_b${band}_[format %.4f $vc]
    set bits {}
    foreach b {0 1 2} { lappend bits [expr {($band >> $b) & 1 ? "vdd" : "0"}] }
    set rbits {}
    foreach b {0 1 2 3 4} { lappend rbits [expr {($nint >> $b) & 1 ? "vdd" : "0"}] }
    set text "* ring preset: band $band, vctrl $vc\n"
    foreach path $includes { append text ".include \"$path\"\n" }
    append text "vdd vdd 0 {vdd}\n"
    append text "vc vcs 0 $vc\nrc vcs vctrl 1k\n"
    append text "xvco vctrl [join $bits] osc vdd 0 vco\n"
    append text "xbuf osc clk_out vdd 0 outbuf\ncload clk_out 0 25f\n"
    append text "xmmd osc [join $rbits] div vdd 0 mmd\n"
    append text "xret osc div phi0 phi1 vdd 0 retime\n"
    # uic: the divider's dynamic nodes have no DC operating point; every node starts at 0 V
    # but osc, and the ring starts at once.
    append text ".ic v(osc)=0\n"
    append text ".tran 1p 10n 0 $tmax uic\n"
    append text ".meas tran ta when v(osc)=[expr {$vdd / 2}] rise=4\n"
    append text ".meas tran tb when v(osc)=[expr {$vdd / 2}] rise=12\n"
    append text ".end\n"
    deck::spit [file join $dir $name.sp] $text
    set log [deck::ngspice $dir $name.sp]
    set ta [deck::measured $log ta]
    set tb [deck::measured $log tb]
    return [expr {8.0 / ($tb - $ta)}]
}

set best ""
foreach band {0 1 2 3 4 5 6 7} {
    set f [ring_frequency $band $vc_mid]
    puts "# band $band at mid-window: [format %.4f [expr {$f / 1e9}]] GHz"
    if {$best eq "" || abs($f - $ftarget) < abs([lindex $best 1] - $ftarget)} { set best [list $band $f] }
}
set band [lindex $best 0]
# The control voltage for the channel in that band: a secant search from the middle of the window.
set v0 $vc_mid
set f0 [lindex $best 1]
set v1 [expr {$v0 + ($f0 < $ftarget ? 0.04 : -0.04)}]
set f1 [ring_frequency $band $v1]
for {set step 0} {$step < 4} {incr step} {
    if {abs($f1 - $ftarget) / $ftarget < 2e-4} { break }
    if {$f1 == $f0} { error "the ring's frequency does not move with vctrl in band $band" }
    set v2 [expr {$v1 + ($ftarget - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
    set v2 [expr {min(max($v2, $vc_lo), $vc_hi)}]
    set v0 $v1; set f0 $f1; set v1 $v2
    set f1 [ring_frequency $band $v1]
}
set vc0 $v1
set fpreset $f1
puts "# preset: band $band, vctrl [format %.4f $vc0] V gives [format %.5f [expr {$fpreset / 1e9}]] GHz"

# ----------------------------------------------------------------------------- the logic
set vvp [file join $dir loop.vvp]
# K_LAG = 1: the divider takes the ratio presented during cycle n for the length of cycle n+1
# (spice/mmd.sp), so the split follows the accumulator one divider cycle later.
if {[catch {exec iverilog -g2012 -s loop_cosim -P loop_cosim.N=$nint -P loop_cosim.F=$fword -P loop_cosim.K_LAG=1 \
        -o $vvp {*}[glob [file join $root rtl *.sv]] 2>@1} said]} {
    error "iverilog failed on rtl/: $said"
}

# ----------------------------------------------------------------------------- the loop deck
proc loop_deck {name tref0 tstop} {
    global includes vdd band icode vc0 tmax tref
    set half [expr {$vdd / 2.0}]
    set text "* deltatile loop on transistors: $name\n"
    foreach path $::includes { append text ".include \"$path\"\n" }
    append text "vdd vdd 0 {vdd}\n"
    # The reference: 250 MHz, 20 ps edges, behind 200 ohm; its first rising edge at tref0.
    set width [expr {$tref / 2.0 - 20e-12}]
    append text "vref refsrc 0 pulse(0 {vdd} $tref0 20p 20p $width $tref)\n"
    append text "rref refsrc ref 200\n"
    # The logic's reset, released before the first divider edge.
    append text "vrst rstsrc 0 pwl(0 0 0.3n 0 0.32n {vdd})\n"
    # The logic: clocks and reset into d_cosim; its outputs through bridges into drv buffers.
    append text "aadc \[ref phi0 rstsrc\] \[d_clkref d_clkdiv d_rstn\] adcb\n"
    append text ".model adcb adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12\n"
    set outs {}
    set analog {}
    foreach b {4 3 2 1 0} { lappend outs d_r$b; lappend analog a_r$b }
    for {set b 15} {$b >= 0} {incr b -1} { lappend outs d_k$b; lappend analog a_k$b }
    # The vector order of rtl/loop_cosim.sv: din = {clk_ref, clk_div, rst_n}, dout = {ratio, k}.
    append text "alogic \[d_clkref d_clkdiv d_rstn\] \[[join $outs]\] null logic\n"
    append text ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $::dir loop.vvp]\"\] delay=20p\n"
    append text "adac \[[join $outs]\] \[[join $analog]\] dacb\n"
    # The bridges stand for the output registers' complement outputs (a 1 is 0 V), and each bit
    # reaches the core through one drvi inverter, which restores its sense.
    append text ".model dacb dac_bridge out_low=$vdd out_high=0 t_rise=20p t_fall=20p\n"
    foreach b {0 1 2 3 4} { append text "xdr$b a_r$b ratio$b vdd 0 drvi\n" }
    for {set b 0} {$b < 16} {incr b} { append text "xdk$b a_k$b k$b vdd 0 drvi\n" }
    # Static codes, each through a drvi inverter whose input is tied to the other rail.
    foreach b {0 1 2} { append text "xdb$b [expr {($band >> $b) & 1 ? "0" : "vdd"}] band$b vdd 0 drvi\n" }
    foreach b {0 1 2 3} { append text "xdi$b [expr {($icode >> $b) & 1 ? "0" : "vdd"}] icode$b vdd 0 drvi\n" }
    append text "xdh vdd hold vdd 0 drvi\n"
    append text "xcore ref ratio0 ratio1 ratio2 ratio3 ratio4"
    for {set b 0} {$b < 16} {incr b} { append text " k$b" }
    append text " band0 band1 band2 icode0 icode1 icode2 icode3 hold phi0 bb clk_out vdd 0 deltatile_core\n"
    append text "cload clk_out 0 25f\n"
    # The run starts from the initial conditions below with every other node at 0 V and the
    # supply on (uic): the dynamic nodes of the divider have no DC operating point of their own.
    # The ring starts from osc low; the PFD's flops start cleared (a PFD left to power up on its
    # own can settle into comparing each reference edge with the wrong phase edge).
    append text ".ic v(xcore.osc)=0 [lpf_preset $vc0]\n"
    append text ".ic v(xcore.xpd.up)=0 v(xcore.xpd.xpfd.upn)=$vdd v(xcore.xpd.xpfd.q0)=0 v(xcore.xpd.xpfd.q0b)=$vdd v(xcore.xpd.xpfd.q1)=0 v(xcore.xpd.xpfd.q1b)=$vdd\n"
    append text ".tran 1p $tstop 0 $tmax uic\n"
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append text "save v(xcore.osc) v(ref) v(phi0) v(xcore.vctrl) v(xcore.cp)"
    foreach b {0 1 2 3 4} { append text " v(ratio$b)" }
    for {set b 0} {$b < 16} {incr b} { append text " v(k$b)" }
    append text "\nrun\n"
    set ks {}
    for {set b 0} {$b < 16} {incr b} { lappend ks "v(k$b)" }
    append text "let ksum = ([join $ks +]) / $vdd\n"
    append text "let rsum = (16*v(ratio4) + 8*v(ratio3) + 4*v(ratio2) + 2*v(ratio1) + v(ratio0)) / $vdd\n"
    append text "let osc = v(xcore.osc)\nlet refp = v(ref)\nlet ph0 = v(phi0)\nlet vctrl = v(xcore.vctrl)\n"
    append text "wrdata $name.dat osc refp ph0 vctrl ksum rsum\n"
    append text "rusage everything\n"
    append text ".endc\n.end\n"
    return $text
}

# The nodes of the lpf cell that hold charge besides its ports: nz, between R1 and C1.
proc lpf_charge_nodes {} { return {nz} }

# Initial conditions of the loop filter: every node of the lpf that holds charge starts at vc0.
proc lpf_preset {vc} {
    set nodes {xcore.vctrl xcore.cp}
    foreach node [lpf_charge_nodes] { lappend nodes xcore.xlpf.$node }
    set parts {}
    foreach node $nodes { lappend parts "v($node)=$vc" }
    return [join $parts]
}

# ----------------------------------------------------------------------------- find the first edge
set probe_stop 8e-9
deck::spit [file join $dir loop_probe.sp] [loop_deck loop_probe [expr {$probe_stop + 1e-9}] $probe_stop]
deck::ngspice $dir loop_probe.sp
set probe [measure::read_wrdata [file join $dir loop_probe.dat]]
set phi0_edges [measure::crossings [dict get $probe time] [dict get $probe ph0] [expr {$vdd / 2}] rise]
# The retimer's outputs start from 0 V and may rise once as the supply comes on: the first edge
# that counts is the first after 0.5 ns.
set t_first ""
foreach t $phi0_edges { if {$t > 0.5e-9} { set t_first $t; break } }
if {$t_first eq ""} { error "the divider gave no retimed edge in the first [expr {$probe_stop * 1e9}] ns" }
# Lock point: the reference follows phi0 by the up-pulse width plus eps*Tv, with eps = 0 at the
# first comparison (the accumulator starts at 0). The up width is the PFD's reset delay, about
# 0.5 ns; phase0_ps, printed below, is measured from the run itself.
set up_width 0.5e-9
set tref0 [expr {$t_first + $up_width + $phase0}]
puts "# first retimed divider edge at [format %.4f [expr {$t_first * 1e9}]] ns; reference from [format %.4f [expr {$tref0 * 1e9}]] ns"

# ----------------------------------------------------------------------------- the run
set periods [expr {$settle_periods + $window_periods}]
set tstop [expr {$tref0 + ($periods + 0.5) * $tref}]
deck::spit [file join $dir loop.sp] [loop_deck loop $tref0 $tstop]
set log [deck::ngspice $dir loop.sp]
set cpu [deck::cpu_seconds loop.sp]
set wave [measure::read_wrdata [file join $dir loop.dat]]
set times [dict get $wave time]
if {[lindex $times end] < 0.999 * $tstop} { error "the loop run ended at [lindex $times end] s, before $tstop s" }

set half [expr {$vdd / 2.0}]
set vco_edges [measure::crossings $times [dict get $wave osc] $half rise]
set ref_edges [measure::crossings $times [dict get $wave refp] $half rise]
set phi_edges [measure::crossings $times [dict get $wave ph0] $half rise]
set w_stop [lindex $ref_edges end]
set w_start [expr {$w_stop - $window_periods * $tref}]
if {$w_start < $tref0} { error "the run is shorter than its 64-period window" }

set lock [measure::lock_ppm $vco_edges $w_start $w_stop $ftarget]
set spur [measure::sideband_dbc $vco_edges $ftarget $fref $w_start $w_stop]

# The phase error at each comparison: t_ref - t_phi0 less the residue's share eps*Tv, where eps is
# the split k/16 that the PFD/DAC held at that comparison.
set tv [expr {1.0 / $ftarget}]
set cycles {}
set errors {}
foreach pair [measure::pfd_phase $ref_edges $phi_edges] {
    lassign $pair tr interval
    set k [expr {round([deck::sample_at $times [dict get $wave ksum] $tr])}]
    set r [expr {round([deck::sample_at $times [dict get $wave rsum] [expr {$tr - 0.1e-9}]])}]
    set vc [deck::sample_at $times [dict get $wave vctrl] $tr]
    set e [expr {$interval - $k / 16.0 * $tv}]
    lappend cycles [list $tr $vc $e $k $r]
    lappend errors $e
}
set tail {}
foreach c $cycles { if {[lindex $c 0] >= $w_start} { lappend tail [lindex $c 2] } }
if {[llength $tail] < 8} { error "fewer than 8 comparisons in the window" }
set e_lock [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
set phase0_ps [expr {([lindex $errors 0] - $e_lock) * 1e12}]

# The split and the ratio over the window: ratio toggles N / N+1 with mean N+F, and k moves.
set rs {}; set ks {}; set moves 0; set last ""
foreach c $cycles {
    if {[lindex $c 0] < $w_start} { continue }
    lappend rs [lindex $c 4]; lappend ks [lindex $c 3]
    if {$last ne "" && [lindex $c 3] != $last} { incr moves }
    set last [lindex $c 3]
}
set ratio_mean [expr {double([tcl::mathop::+ {*}$rs]) / [llength $rs]}]

set handle [open [file join $dir loop_cycles.csv] w]
puts $handle "t_ns,vctrl,phase_ps,k,ratio"
foreach c $cycles {
    lassign $c tr vc e k r
    puts $handle [format "%.4f,%.5f,%.3f,%d,%d" [expr {$tr * 1e9}] $vc [expr {($e - $e_lock) * 1e12}] $k $r]
}
close $handle

set devices [deck::count_devices [concat [lmap path [lrange $includes 1 end] {deck::slurp $path}] [list [deck::slurp [file join $dir loop.sp]]]]]
puts "# band $band, icode $icode, preset vctrl [format %.4f $vc0] V; window [format %.1f [expr {$w_start * 1e9}]] to [format %.1f [expr {$w_stop * 1e9}]] ns"
puts "# over the window: ratio mean [format %.5f $ratio_mean], the split changed in $moves of [expr {[llength $ks] - 1}] periods"
puts "lock_ppm = [format %.6g $lock]"
puts "ref_spur_dbc = [format %.4f $spur]"
puts "phase0_ps = [format %.2f $phase0_ps]"
puts "ratio_mean = [format %.6f $ratio_mean]"
puts "k_moves = $moves"
puts "band = $band"
puts "vctrl0 = [format %.5f $vc0]"
puts "devices = $devices"
puts "sim_ns = [format %.2f [expr {$tstop * 1e9}]]"
puts "cpu_s = [format %.1f $cpu]"
