#!/usr/bin/env tclsh
# The loop bench: the whole deltatile loop on transistors, the logic co-simulated from its
# SystemVerilog, near lock at one channel and one corner.
#
# What it does, in order (every step fails the bench when a simulation or a measurement fails):
#  1. Reads the run's environment: $SIGNOFF_HEADER (models, corner, parameters), $SIGNOFF_NETLIST
#     (the leaf cells as netlisted), $SIGNOFF_DIR (its run folder), $SIGNOFF_FRAC (the channel N+F).
#  2. Measures, at this corner, the pump's control window (benches/lib/pump_window.tcl), the
#     ring with its real loads (outbuf and 25 fF, the divider at ratio N, the retimer) and its
#     control voltage through the lpf cell: the band whose mid-window frequency is nearest the
#     channel, as band search picks it, and the control voltage that gives (N+F) x 250 MHz in it,
#     to 2e-5; and the bias cell's operating point at the icode. These preset the loop.
#  3. Runs the divider alone from the same initial state to find its first retimed edge, so that
#     the reference's first edge can be placed a known phase error after it.
#  4. Builds the loop deck: the reference as a 250 MHz source with 20 ps edges behind 200 ohm, the
#     core (spice/deltatile_core.sp: all seven blocks as transistors), the logic (rtl/, compiled by
#     Icarus and run by d_cosim) whose every output reaches the core through a drvi inverter leaf
#     (the bridge presents the complement), and the static codes (band, icode, hold = 0) tied to
#     the rails. It starts from the preset codes and voltages, with the reference late by PHASE0
#     against the lock point.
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
# Run length, in reference periods: the settling of the phase error and of the preset's residual
# frequency error, then the 64-period window of the figures. The whole run must stay within 25
# minutes of one core: the presets take under 2 minutes, and the loop deck costs 2.42 s of
# processor time a nanosecond (428 transistors, these options), which leaves some 560 ns:
# 76 + 64 periods. The phase error's slow tail (the filter's zero) is what sets the settling.
set settle_periods 76
set window_periods 64
# The reference's first edge comes this much after the lock point of the first comparison: the
# specification asks for at least 50 ps; phase0_ps, printed, is the error measured in the run.
set phase0 52e-12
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

# A static code bit as a core input: the rail that holds it.
proc rail {bit} { return [expr {$bit ? "vdd" : "0"}] }

# The solver options of every deck here: KLU, a relative tolerance of 2e-3 and 10 uV. Measured on
# a 24 ns slice of the loop deck against SPARSE with the defaults (1e-3, 1 uV): KLU alone took
# 12 % off the processor time, reltol 2e-3 alone 15 % (the last of 97 VCO edges moved 0.05 ps).
# Whole runs: 2.42 s a nanosecond with these options; with reltol 5e-3, 2.71 s (slower, though the
# slice had it 9 % faster). The ring's frequency moves with the options, so the preset decks use
# the same ones, and the loop locks to the reference whatever they are.
set options ".options klu reltol=2e-3 vntol=1e-5"

# Runs DIR/NAME.sp, TEXT with its .tran's printing step TSTEP set; returns the log. ngspice now and
# then stops a transient of these decks with 'Timestep too small' (seen at ff in a preset deck at
# mid-window, and in the ring bench at the window's bottom), and which run does so moves with the
# step sequence. So a run that stops so is run again with another printing step, which sets the
# first time step but not the largest one (the ring's frequency moves with the largest step): at
# most three runs, each kept as NAME.sp, NAME_s2.sp, NAME_s3.sp. Any other failure fails at once.
proc run_stepped {dir name text} {
    set tries {1p 0.7p 0.5p}
    for {set i 0} {$i < [llength $tries]} {incr i} {
        set deckname [expr {$i == 0 ? "$name.sp" : "${name}_s[expr {$i + 1}].sp"}]
        deck::spit [file join $dir $deckname] [string map [list TSTEP [lindex $tries $i]] $text]
        if {![catch {deck::ngspice $dir $deckname} log]} {
            if {$i > 0} { puts "# $name: run again with a printing step of [lindex $tries $i] after 'Timestep too small'" }
            return $log
        }
        # The log itself says whether the transient stopped so (ngspice may warn of a singular
        # matrix first, and the error names the first bad line).
        set logfile [file join $dir [file rootname $deckname].log]
        if {![file exists $logfile] || ![string match -nocase "*timestep too small*" [deck::slurp $logfile]]} { error $log }
    }
    error "$log (three runs, printing steps [join $tries {, }])"
}

# The ring with its loads at one band and control voltage: the frequency in Hz, over PERIODS
# periods from the fifth rising edge; the run lasts long enough for them at FEST (Hz) or more.
proc ring_frequency {band vc {periods 8} {fest 1.6e9}} {
    global dir includes vdd nint tmax options
    set name ring_b${band}_[format %.4f $vc]
    set bits {}
    foreach b {0 1 2} { lappend bits [rail [expr {($band >> $b) & 1}]] }
    set text "* ring preset: band $band, vctrl $vc\n"
    foreach path $includes { append text ".include \"$path\"\n" }
    append text "vdd vdd 0 {vdd}\n"
    # The control voltage as the ring sees it in the loop: an ideal source on the pump node cp,
    # through the lpf cell itself (hold off), so vctrl has the filter's 100 ohm between it and
    # C2. The ring's own edges kick vctrl through that resistor and slow it: at tt, band 4, the
    # same voltage straight on vctrl ran the ring 1000 ppm faster than it ran in the loop.
    append text "vc vcs 0 $vc\nxlpf vcs vctrl 0 vdd 0 lpf\n"
    append text "xvco vctrl [join $bits] osc vdd 0 vco\n"
    append text "xbuf osc clk_out vdd 0 outbuf\ncload clk_out 0 25f\n"
    # The ratio bits as in the loop: each through a drvi inverter, its input on the other rail.
    foreach b {0 1 2 3 4} { append text "xdr$b [rail [expr {!(($nint >> $b) & 1)}]] ratio$b vdd 0 drvi\n" }
    append text "xmmd osc ratio0 ratio1 ratio2 ratio3 ratio4 div vdd 0 mmd\n"
    append text "xret osc div phi0 phi1 vdd 0 retime\n"
    # uic: the divider's dynamic nodes have no DC operating point; every node starts at 0 V
    # but osc, and the ring starts at once.
    append text ".ic v(vdd)=$vdd v(osc)=0\n"
    # The same solver and largest step as the loop deck: the ring's frequency moves with them
    # (700 ppm from 5 to 6.2 ps of largest step), so the preset holds only if they match.
    append text "$options\n"
    set tstop [format %.4g [expr {($periods + 8.0) / $fest}]]
    append text ".tran TSTEP $tstop 0 $tmax uic\n"
    append text ".meas tran ta when v(osc)=[expr {$vdd / 2}] rise=5\n"
    append text ".meas tran tb when v(osc)=[expr {$vdd / 2}] rise=[expr {5 + $periods}]\n"
    append text ".end\n"
    set log [run_stepped $dir $name $text]
    set ta [deck::measured $log ta]
    set tb [deck::measured $log tb]
    return [expr {double($periods) / ($tb - $ta)}]
}

# Band search: the ring's frequency rises with the band, so from band 4 the search walks up (or
# down) until it passes the channel, and takes the nearer of the last two bands.
set fmid [dict create]
set b 4
dict set fmid $b [ring_frequency $b $vc_mid]
set step [expr {[dict get $fmid $b] < $ftarget ? 1 : -1}]
while {1} {
    set next [expr {$b + $step}]
    if {$next < 0 || $next > 7} { break }
    if {$step > 0 && [dict get $fmid $b] >= $ftarget} { break }
    if {$step < 0 && [dict get $fmid $b] <= $ftarget} { break }
    set b $next
    dict set fmid $b [ring_frequency $b $vc_mid]
}
set best ""
dict for {b f} $fmid {
    puts "# band $b at mid-window: [format %.4f [expr {$f / 1e9}]] GHz"
    if {$best eq "" || abs($f - $ftarget) < abs([lindex $best 1] - $ftarget)} { set best [list $b $f] }
}
set band [lindex $best 0]
# The control voltage for the channel in that band: a secant search from the middle of the window.
set v0 $vc_mid
set f0 [lindex $best 1]
set v1 [expr {$v0 + ($f0 < $ftarget ? 0.04 : -0.04)}]
# Near the channel each point counts 36 periods: a crossing read to 0.1 ps gives 3e-6.
set fine {36 [expr {0.9 * $ftarget}]}
set f1 [ring_frequency $band $v1 {*}[subst $fine]]
for {set step 0} {$step < 6} {incr step} {
    if {abs($f1 - $ftarget) / $ftarget < 2e-5} { break }
    if {$f1 == $f0} { error "the ring's frequency does not move with vctrl in band $band" }
    set v2 [expr {$v1 + ($ftarget - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
    set v2 [expr {min(max($v2, $vc_lo), $vc_hi)}]
    set v0 $v1; set f0 $f1; set v1 $v2
    set f1 [ring_frequency $band $v1 {*}[subst $fine]]
}
set vc0 $v1
set fpreset $f1
set preset_ppm [expr {($fpreset / $ftarget - 1.0) * 1e6}]
puts "# preset: band $band, vctrl [format %.5f $vc0] V gives [format %.6f [expr {$fpreset / 1e9}]] GHz ([format %+.1f $preset_ppm] ppm)"
if {abs($preset_ppm) > 20} { puts "# the preset search stopped [format %.1f $preset_ppm] ppm from the channel after six steps" }

# The bias cell's operating point at this corner and icode: every node of the cell, so that the
# loop starts with its pump currents in place. From 0 V the beta multiplier, 0.49 uA into 50 fF
# and 400 fF, took some 60 ns to start, and the loop sat still at its first phase error meanwhile.
proc bias_nodes {netlist} {
    # (Tcl's regexp takes the greediness of its first quantifier for the whole expression, so the
    # body is cut out by index, from the .subckt line to the next .ends.)
    set text [string tolower [deck::slurp $netlist]]
    if {![regexp -indices {\n\.subckt\s+bias\s+[^\n]*} $text head]} { error "no .subckt bias in $netlist" }
    set from [lindex $head 1]
    set to [string first "\n.ends" $text $from]
    if {$to < 0} { error "the .subckt bias in $netlist has no .ends" }
    set ports [lrange [regexp -all -inline {\S+} [string range $text {*}$head]] 2 end]
    set body [string range $text $from $to]
    set nodes {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $words 0] 0] {
            {[NnMm]} { set these [lrange $words 1 4] }
            {[RrCc]} { set these [lrange $words 1 2] }
            default { continue }
        }
        foreach node $these {
            if {[lsearch -exact $ports $node] < 0 && [lsearch -exact $nodes $node] < 0} { lappend nodes $node }
        }
    }
    return $nodes
}
proc bias_preset {} {
    global dir includes icode netlist
    set inner [bias_nodes $netlist]
    set text "* bias operating point, icode $icode\n"
    foreach path $includes { append text ".include \"$path\"\n" }
    append text "vdd vdd 0 {vdd}\n"
    append text "xbias"
    foreach b {0 1 2 3} { append text " [rail [expr {($icode >> $b) & 1}]]" }
    append text " vbn vbp vbd vdd 0 bias\n"
    append text ".control\nop\n"
    foreach node {vbn vbp vbd} { append text "echo node $node = \$&v($node)\n" }
    foreach node $inner { append text "echo node xbias.$node = \$&v(xbias.$node)\n" }
    append text ".endc\n.end\n"
    deck::spit [file join $dir bias_op.sp] $text
    set log [deck::ngspice $dir bias_op.sp]
    set ic {}
    foreach node [concat {vbn vbp vbd} [lmap n $inner {string cat xbias. $n}]] {
        if {![regexp "\nnode [string map {. \\.} $node] = (\\S+)" $log -> v] || ![string is double -strict $v]} {
            error "the bias operating point gave no voltage for $node"
        }
        lappend ic "v(xcore.$node)=$v"
    }
    return $ic
}
set bias_ic [bias_preset]
puts "# bias preset: [join $bias_ic]"

# ----------------------------------------------------------------------------- the logic
set vvp [file join $dir loop.vvp]
# K_LAG = 1: the divider takes the ratio presented during cycle n for the length of cycle n+1
# (spice/mmd.sp), so the split follows the accumulator one divider cycle later.
if {[catch {exec iverilog -g2012 -s loop_cosim -P loop_cosim.N=$nint -P loop_cosim.F=$fword -P loop_cosim.K_LAG=1 \
        -o $vvp {*}[glob [file join $root rtl *.sv]] 2>@1} said]} {
    error "iverilog failed on rtl/: $said"
}

# ----------------------------------------------------------------------------- the loop deck
proc loop_deck {name tref0 tstop {tref_start ""}} {
    global includes vdd band icode vc0 tmax tref
    set half [expr {$vdd / 2.0}]
    set text "* deltatile loop on transistors: $name\n"
    foreach path $::includes { append text ".include \"$path\"\n" }
    append text "vdd vdd 0 {vdd}\n"
    # The reference: 250 MHz, 20 ps edges, behind 200 ohm; its first rising edge at tref_start
    # (tref0, or a whole number of periods before it).
    if {$tref_start eq ""} { set tref_start $tref0 }
    set width [expr {$tref / 2.0 - 20e-12}]
    append text "vref refsrc 0 pulse(0 {vdd} $tref_start 20p 20p $width $tref)\n"
    append text "rref refsrc ref 200\n"
    # The logic's reset, released before the first divider edge.
    append text "vrst rstsrc 0 pwl(0 0 0.3n 0 0.32n {vdd})\n"
    # The logic: clocks and reset into d_cosim; its outputs through bridges into drvi inverters.
    append text "aadc \[ref phi0 rstsrc\] \[d_clkref d_clkdiv d_rstn\] adcb\n"
    append text ".model adcb adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12\n"
    set outs {}
    set analog {}
    foreach b {4 3 2 1 0} { lappend outs d_r$b; lappend analog a_r$b }
    for {set b 15} {$b >= 0} {incr b -1} { lappend outs d_k$b; lappend analog a_k$b }
    # The vector order of rtl/loop_cosim.sv: din = {clk_ref, clk_div, rst_n}, dout = {ratio, k}.
    append text "alogic \[d_clkref d_clkdiv d_rstn\] \[[join $outs]\] null logic\n"
    # The compiled logic by a name relative to the run folder, where ngspice runs: ngspice lowers
    # the case of the deck's text, sim_args included, so an absolute path with capitals (a
    # temporary folder's, say) names no file.
    append text ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"loop.vvp\"\] delay=20p\n"
    append text "adac \[[join $outs]\] \[[join $analog]\] dacb\n"
    # The bridges stand for the output registers' complement outputs (a 1 is 0 V), and each bit
    # reaches the core through one drvi inverter, which restores its sense.
    append text ".model dacb dac_bridge out_low=$vdd out_high=0 t_rise=20p t_fall=20p\n"
    foreach b {0 1 2 3 4} { append text "xdr$b a_r$b ratio$b vdd 0 drvi\n" }
    for {set b 0} {$b < 16} {incr b} { append text "xdk$b a_k$b k$b vdd 0 drvi\n" }
    # The static codes (band, icode, hold) stay put through the run: the core's inputs are tied to
    # the rails, as in the preset's ring deck, so that the ring runs in the loop as it was measured.
    append text "xcore ref ratio0 ratio1 ratio2 ratio3 ratio4"
    for {set b 0} {$b < 16} {incr b} { append text " k$b" }
    foreach b {0 1 2} { append text " [rail [expr {($band >> $b) & 1}]]" }
    foreach b {0 1 2 3} { append text " [rail [expr {($icode >> $b) & 1}]]" }
    append text " 0 phi0 bb clk_out vdd 0 deltatile_core\n"
    append text "cload clk_out 0 25f\n"
    # The run starts from the initial conditions below with every other node at 0 V and the
    # supply on (uic): the dynamic nodes of the divider have no DC operating point of their own.
    # The ring starts from osc low; the PFD's flops start cleared (a PFD left to power up on its
    # own can settle into comparing each reference edge with the wrong phase edge).
    # The supply node is named too: with uic, a capacitor's initial charge is the difference of its
    # nodes' initial conditions, and vdd left at 0 V put 0.44 V across the bias's 200 fF from vbp
    # to vdd, so vbp and vbd started above 1 V and took 60 ns to come down.
    append text ".ic v(vdd)=$vdd v(xcore.osc)=0 [lpf_preset $vc0]\n"
    append text ".ic [join $::bias_ic]\n"
    append text ".ic v(xcore.xpd.up)=0 v(xcore.xpd.xpfd.upn)=$vdd v(xcore.xpd.xpfd.q0)=0 v(xcore.xpd.xpfd.q0b)=$vdd v(xcore.xpd.xpfd.q1)=0 v(xcore.xpd.xpfd.q1b)=$vdd\n"
    # The retimer's two flops start low (q = 0, qb and the precharged r_y at vdd). Their outputs
    # still rise once as the ring starts; the reference's start handles that (see the probe).
    append text ".ic v(phi0)=0 v(xcore.phi1)=0"
    foreach ff {x0 x1} { append text " v(xcore.xret.$ff.qb)=$vdd v(xcore.xret.$ff.r_y)=$vdd" }
    append text "\n"
    append text "$::options\n"
    append text ".tran TSTEP $tstop 0 $tmax uic\n"
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append text "save v(xcore.osc) v(ref) v(phi0) v(xcore.phi1) v(xcore.vctrl) v(xcore.cp)"
    foreach b {0 1 2 3 4} { append text " v(ratio$b)" }
    for {set b 0} {$b < 16} {incr b} { append text " v(k$b)" }
    append text "\nrun\n"
    set ks {}
    for {set b 0} {$b < 16} {incr b} { lappend ks "v(k$b)" }
    append text "let ksum = ([join $ks +]) / $vdd\n"
    append text "let rsum = (16*v(ratio4) + 8*v(ratio3) + 4*v(ratio2) + 2*v(ratio1) + v(ratio0)) / $vdd\n"
    append text "let osc = v(xcore.osc)\nlet refp = v(ref)\nlet ph0 = v(phi0)\nlet ph1 = v(xcore.phi1)\nlet vctrl = v(xcore.vctrl)\n"
    append text "wrdata $name.dat osc refp ph0 ph1 vctrl ksum rsum\n"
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
run_stepped $dir loop_probe [loop_deck loop_probe [expr {$probe_stop + 1e-9}] $probe_stop]
set probe [measure::read_wrdata [file join $dir loop_probe.dat]]
set ptimes [dict get $probe time]
set phi0_edges [measure::crossings $ptimes [dict get $probe ph0] [expr {$vdd / 2}] rise]
set phi1_edges [measure::crossings $ptimes [dict get $probe ph1] [expr {$vdd / 2}] rise]
# The retimer's outputs rise once, within 0.5 ns of the start, as the ring starts (the initial
# conditions name only some nodes of the TSPC flops): the first edge that counts is the first
# after 0.5 ns.
set t_first ""
set glitch0 {}
foreach t $phi0_edges {
    if {$t <= 0.5e-9} { lappend glitch0 $t; continue }
    set t_first $t
    break
}
if {$t_first eq ""} { error "the divider gave no retimed edge in the first [expr {$probe_stop * 1e9}] ns" }
# Lock point: in lock the reference follows phi0 by lock_offset plus eps*Tv, with eps = 0 at the
# first comparison (the accumulator starts at 0). lock_offset is the up pulse's width (the PFD's
# reset delay, 0.51 ns at tt) scaled by the ratio of the up source to the 16 down units; the tt
# runs of the loop put it at 0.437 ns (a phase error of 73 ps at the first comparison for 60 ps
# asked against 0.45 ns). It is not measured at the other corners, where the reset delay is
# 0.44 ns (ff) to 0.52 ns (ss): phase0_ps, printed below, is the error measured in the run itself.
set lock_offset 0.437e-9
set tref0 [expr {$t_first + $lock_offset + $phase0}]
puts "# first retimed divider edge at [format %.4f [expr {$t_first * 1e9}]] ns; first comparison at [format %.4f [expr {$tref0 * 1e9}]] ns"
# A start-up edge of phi0 and phi1 sets the PFD's q0 and q1, and its down units would then drain
# cp until the first reference edge (13 mV off vctrl at tt). So when both rose early, the
# reference starts one period sooner: that edge finds q0 and q1 set, so up and the reset clear
# all three, with about the charge of one comparison, before the first counted comparison.
set early [expr {$tref0 - $tref}]
set glitch1 {}
foreach t $phi1_edges { if {$t < $t_first} { lappend glitch1 $t } }
if {[llength $glitch0] == 0 && [llength $glitch1] == 0} {
    set tref_start $tref0
    puts "# no start-up edge of phi0 or phi1: the reference starts at the first comparison"
} elseif {[llength $glitch0] > 0 && [llength $glitch1] > 0 && [lindex $glitch1 end] < $early - 50e-12} {
    set tref_start $early
    puts "# start-up edges of phi0 at [lmap t $glitch0 {format %.3f [expr {$t * 1e9}]}] ns and of phi1 at [lmap t $glitch1 {format %.3f [expr {$t * 1e9}]}] ns: the reference starts one period early, at [format %.4f [expr {$early * 1e9}]] ns"
} else {
    error "the retimer's start-up edges (phi0 at $glitch0 s, phi1 at $glitch1 s) leave the PFD half set before [format %.4g $early] s"
}

# ----------------------------------------------------------------------------- the run
set periods [expr {$settle_periods + $window_periods}]
set tstop [expr {$tref0 + ($periods + 0.5) * $tref}]
set log [run_stepped $dir loop [loop_deck loop $tref0 $tstop $tref_start]]
# The processor time of the loop deck's runs, a stopped one included (bash's `time`, user + system).
set cpu 0.0
foreach deckname {loop loop_s2 loop_s3} {
    set timing [file join $dir $deckname.cpu]
    if {![file exists $timing]} { continue }
    set cpu [expr {$cpu + [deck::cpu_file $timing]}]
}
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
# The comparisons from the first counted one (tref0) on; an early edge that cleared the PFD is not one.
set counted {}
foreach t $ref_edges { if {$t >= $tref0 - 0.1e-9} { lappend counted $t } }
foreach pair [measure::pfd_phase $counted $phi_edges] {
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
if {$phase0_ps < 50} { puts "# phase0_ps is below the 50 ps that the specification asks of the first comparison" }
puts "ratio_mean = [format %.6f $ratio_mean]"
puts "k_moves = $moves"
puts "band = $band"
puts "vctrl0 = [format %.5f $vc0]"
puts "devices = $devices"
puts "sim_ns = [format %.2f [expr {$tstop * 1e9}]]"
puts "cpu_s = [format %.1f $cpu]"
