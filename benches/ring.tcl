#!/usr/bin/env tclsh
# Ring bench: the tuning curves of the vco's eight bands over the control window, for the
# specification's rows range_low (f_low_ghz), range_high (f_high_ghz) and band_overlap
# (overlap_pct), at one corner and temperature.
#
# Run in the project's root as `tclsh benches/ring.tcl`, with SIGNOFF_HEADER (models, .temp,
# .param vdd, rfac, cfac, wire_c), SIGNOFF_NETLIST (every leaf cell's .subckt, as netlisted),
# SIGNOFF_DIR (the run folder), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. By hand:
#   tclsh scripts/header.tcl tt temp 125 > /tmp/x/header.sp
#   cat build/xschem/*.spice > /tmp/x/netlist.sp
#   SIGNOFF_HEADER=/tmp/x/header.sp SIGNOFF_NETLIST=/tmp/x/netlist.sp SIGNOFF_DIR=/tmp/x \
#   SIGNOFF_CORNER=tt SIGNOFF_VDD=0.700 SIGNOFF_TEMP=125 tclsh benches/ring.tcl
# (SPICE_USERINIT_DIR defaults to build/spice, which `make spiceinit` writes.)
#
# The control window comes first, from the PFD/DAC and bias cells at this corner (proc window).
# The deck of each band: the vco (spice/vco.sp above the leaf cells) from an ideal vdd; vctrl from
# an ideal source; the band bits through drv buffers tied to the rails,
# as the logic's outputs reach the core; osc loaded as in the loop (proc osc_load: outbuf into
# 25 fF, the divider and the retimer). One ngspice run per band steps vctrl through the
# window's points, one transient each, from initial conditions (uic: the divider's dynamic nodes
# have no DC operating point), osc low and every other node at 0 V with the supply on.
#
# Each point's frequency is (n - 1) / (t_last - t_first) over the rising crossings of osc at
# vdd/2 after the start-up (t_skip), at least `need` of them. A point with too few crossings is
# run again, longer, from the frequency seen in its first run; a point whose period holds fewer
# than 50 of the largest time step, or whose transient stopped short ('Timestep too small', which
# the kit's FinFET model gives now and then at the lowest control voltages), is run again with a
# smaller one. Each point runs at most
# three times. The trapezoidal method keeps the ring's amplitude free of numerical damping.
#
# Prints, as `name = number`: f_low_ghz (band 0 at vc_lo), f_high_ghz (band 7 at vc_hi),
# overlap_pct (the least over the seven adjacent pairs, see ring::overlap), vc_lo, vc_hi,
# kvco_b0_ghz_per_v .. kvco_b7_ghz_per_v (each band's gain at mid-window) and slope_min_ghz_per_v
# (the least slope between adjacent points of any band: negative if a curve is not monotonic);
# '#' lines say which pair set the overlap and give each band's ends. Writes the curves to
# $SIGNOFF_DIR/ring_curves.csv (band,vctrl,f_ghz). Exits 1, saying why, when an input is
# missing, a simulation fails or a crossing is missing.
#
# Cost: 8 bands x 7 points, about 75 devices of ring and buffer and some 180 of loads. Band 7 runs first (3 ns, 2 ps largest step); each
# lower band takes its steps and length from the band above, so each transient holds about 700
# time points. Measured: 50 to 70 s of one core per corner and temperature (tt, ss, ff at -40
# and 125 C, and tt at 25 C), one or two points a run rerun with a smaller step.

set root [pwd]
if {![file isfile [file join $root benches ring measure.tcl]]} {
    puts "ring: FAIL: no benches/ring/measure.tcl under $root: run in the project's root"
    exit 1
}
source [file join $root benches ring measure.tcl]

# The control window {vc_lo vc_hi} in volts: the range of the pump node over which the PFD/DAC's
# up and down unit currents stay within 10 % of their mid-window value, measured at this corner
# and temperature by benches/lib/pump_window.tcl (the pfddac and bias cells, icode 7).
source [file join $root benches lib pump_window.tcl]
proc window {} {
    global env root
    file mkdir [file join $env(SIGNOFF_DIR) window]
    return [pump_window $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root [file join $env(SIGNOFF_DIR) window]]
}

# Points per band over the window (odd, so the middle one is mid-window).
set npoints 7
# Start-up time skipped before counting crossings, and crossings needed after it.
set t_skip 1.0e-9
set need 6
# First run of each point: transient length and largest step.
set tstop0 3e-9
set tmax0 2e-12
# Steps per period required of the largest time step.
set steps_per_period 50
set bands {0 1 2 3 4 5 6 7}

proc fail {message} {
    puts "ring: FAIL: $message"
    puts stderr "ring: FAIL: $message"
    exit 1
}

# The load on osc, as in the loop: outbuf into the tile's 25 fF clock root, the divider (its first
# cell's clock input and its output flop; ratio 16 through drv buffers tied to the rails) and the
# retimer's two flops.
proc osc_load {} {
    return {
* osc load: outbuf into 25 fF, the mmd at ratio 16 and the retimer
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

# Writes the deck of one band, running the given points: a list of {index vctrl tstop tmax}.
proc write_deck {path band runs tag} {
    global env root
    set bits {}
    foreach k {0 1 2} { lappend bits [expr {($band >> $k) & 1}] }
    set h [open $path w]
    puts $h "* ring bench: band $band ($tag)"
    puts $h ".include $env(SIGNOFF_HEADER)"
    puts $h ".include $env(SIGNOFF_NETLIST)"
    foreach block {vco mmd retime} { puts $h ".include [file join $root spice $block.sp]" }
    puts $h "vdd vdd 0 {vdd}"
    puts $h "vss vss 0 0"
    # vctrl from an ideal source: the tuning curve is the ring's frequency at a held control
    # voltage (in the loop, the filter's C2, 10.4 pF, holds it). A source behind 1 kohm and 20 fF made
    # vctrl a node of its own, on which the FinFET model stopped transients at the lowest
    # voltages with 'Timestep too small' (docs/failures/ring-vctrl-timestep.md).
    puts $h "vc vctrl vss dc 0.35"
    # The band bits, as from the logic: drv buffers, each tied to a rail.
    foreach k {0 1 2} {
        puts $h "xdb$k [expr {[lindex $bits $k] ? {vdd} : {vss}}] band$k vdd vss drv"
    }
    puts $h "xvco vctrl band0 band1 band2 osc vdd vss vco"
    puts $h [osc_load]
    # vdd named with osc: with uic a capacitor starts with the difference of its nodes' initial
    # conditions, and the replica bias's 20 fF from vbp to vdd would start with vdd at 0 V.
    puts $h ".ic v(vdd)={vdd} v(osc)=0"
    puts $h ".options method=trap"
    puts $h ".control"
    puts $h "set wr_singlescale"
    foreach run $runs {
        lassign $run i vc tstop tmax
        puts $h "alter vc dc = $vc"
        puts $h "tran [format %.4g [expr {$tmax / 2}]] [format %.4g $tstop] 0 [format %.4g $tmax] uic"
        puts $h "wrdata [file join $env(SIGNOFF_DIR) ring_b${band}_p${i}_${tag}.data] v(osc)"
    }
    puts $h "echo ring_deck_done"
    puts $h ".endc"
    puts $h ".end"
    close $h
}

# Runs one deck; fails unless ngspice ended the whole control section without an error.
proc run_deck {deck log} {
    global env
    set failed [catch {exec ngspice -b $deck >& $log} said]
    set h [open $log]
    set text [read $h]
    close $h
    # ngspice exits non-zero when the last transient of a deck stopped with 'Timestep too small'
    # (it then says "no simulations run"); that point is run again like any that stopped short.
    if {$failed && !([string first ring_deck_done $text] >= 0 && [regexp -nocase {timestep too small} $text])} {
        fail "ngspice failed on $deck (see $log): [lindex [split $said \n] 0]"
    }
    # A transient that stops with 'Timestep too small' is left to the caller, which runs that
    # point again with a smaller step; any other error fails the bench.
    foreach line [split $text \n] {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|incomplete or empty netlist|no simulations run|no "\.plot"} $line]} { continue }
        if {[regexp -nocase {error|singular|no such vector|doAnalyses} $line]} {
            fail "ngspice reported '[string trim $line]' on $deck (see $log)"
        }
    }
    if {[string first ring_deck_done $text] < 0} { fail "ngspice did not finish $deck (see $log)" }
}

# --- inputs
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file isfile $env($name)]} { fail "$name names no file: $env($name)" }
}
if {![file isdirectory $env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not a folder: $env(SIGNOFF_DIR)" }
foreach part {spice/vco.sp benches/ring/measure.tcl} {
    if {![file isfile [file join $root $part]]} { fail "no $part under [pwd]: run in the project's root" }
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0.3 || $vdd > 1.0} { fail "SIGNOFF_VDD is not a supply voltage: '$vdd'" }
set level [expr {$vdd / 2.0}]
if {![info exists env(SPICE_USERINIT_DIR)]} {
    set init [file join $root build spice]
    if {![file isfile [file join $init .spiceinit]]} { fail "SPICE_USERINIT_DIR is not set and build/spice/.spiceinit is missing (make spiceinit)" }
    set env(SPICE_USERINIT_DIR) $init
}
lassign [window] vc_lo vc_hi
if {!([string is double -strict $vc_lo] && [string is double -strict $vc_hi] && $vc_lo < $vc_hi)} {
    fail "the control window is not two ascending voltages: [window]"
}
set vcs {}
for {set i 0} {$i < $npoints} {incr i} {
    lappend vcs [format %.4f [expr {$vc_lo + ($vc_hi - $vc_lo) * $i / ($npoints - 1)}]]
}

# --- simulate: each band, each point at most three runs. Bands run from 7 down to 0: a point's
# frequency in band k+1 bounds it from above in band k, and sets its largest step (at least
# steps_per_period a period) and its length (need crossings at 0.6 of that frequency).
set freq [dict create]
foreach band [lsort -integer -decreasing $bands] {
    set runs {}
    set i 0
    foreach vc $vcs {
        if {[dict exists $freq [expr {$band + 1}] $i]} {
            set fe [dict get $freq [expr {$band + 1}] $i]
            lappend runs [list $i $vc [expr {$t_skip + ($need + 0.5) / (0.6 * $fe)}] [expr {0.9 / ($fe * $steps_per_period)}]]
        } else {
            lappend runs [list $i $vc $tstop0 $tmax0]
        }
        incr i
    }
    for {set pass 1} {[llength $runs] > 0} {incr pass} {
        if {$pass > 3} { fail "band $band: points [lmap r $runs {lindex $r 1}] V still short of crossings or steps after three runs" }
        set deck [file join $env(SIGNOFF_DIR) ring_b${band}_r$pass.sp]
        write_deck $deck $band $runs r$pass
        run_deck $deck [file rootname $deck].log
        set again {}
        foreach run $runs {
            lassign $run i vc tstop tmax
            set file [file join $env(SIGNOFF_DIR) ring_b${band}_p${i}_r$pass.data]
            if {![file exists $file]} {
                set wave {}
            } elseif {[catch {ring::read_wave $file} wave]} {
                fail "band $band, vctrl $vc V: $wave"
            }
            set tend [expr {[llength $wave] >= 2 ? [lindex $wave end-1] : 0.0}]
            if {$tend < 0.999 * $tstop} {
                # The transient stopped short (ngspice: 'Timestep too small'): again, a smaller step.
                puts "# band $band, vctrl $vc V: the transient stopped at [format %.4g $tend] s of [format %.4g $tstop] s in run $pass; run again with the largest step at 0.6 of [format %.4g $tmax] s"
                lappend again [list $i $vc $tstop [expr {0.6 * $tmax}]]
                continue
            }
            set cross [ring::rising_crossings $wave $level]
            if {[catch {ring::frequency $cross $t_skip $need} f]} {
                # Too slow for this run: estimate from what crossed, then run longer.
                if {[llength $cross] < 2} { fail "band $band, vctrl $vc V: osc has [llength $cross] rising crossings in $tstop s: no oscillation" }
                set fe [expr {([llength $cross] - 1) / ([lindex $cross end] - [lindex $cross 0])}]
                lappend again [list $i $vc [expr {$t_skip + ($need + 1.5) / $fe}] $tmax]
                continue
            }
            if {$f * $tmax * $steps_per_period > 1.0} {
                lappend again [list $i $vc $tstop [expr {0.9 / ($f * $steps_per_period)}]]
                continue
            }
            dict set freq $band $i $f
        }
        set runs $again
    }
}

# --- figures
set curves [dict create]
set csv [open [file join $env(SIGNOFF_DIR) ring_curves.csv] w]
puts $csv "band,vctrl,f_ghz"
set slope_min ""
set slope_at ""
foreach band $bands {
    set points {}
    for {set i 0} {$i < $npoints} {incr i} {
        set f [expr {[dict get $freq $band $i] / 1e9}]
        lappend points [list [lindex $vcs $i] $f]
        puts $csv "$band,[lindex $vcs $i],[format %.5f $f]"
    }
    dict set curves $band [list [lindex $points 0 1] [lindex $points end 1]]
    dict set gains $band [ring::mid_gain $points]
    set s [ring::least_slope $points]
    if {$slope_min eq "" || $s < $slope_min} { set slope_min $s; set slope_at $band }
}
close $csv
if {[catch {ring::overlap $curves} result]} { fail $result }
lassign $result overlap pair

set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
set temp [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : "?"}]
puts "# ring bench: corner $corner, vdd $vdd V, $temp C; window from the pump, $vc_lo to $vc_hi V, $npoints points a band"
foreach band $bands {
    lassign [dict get $curves $band] fb ft
    puts [format "# band %d: %.3f GHz at vc_lo, %.3f GHz at vc_hi" $band $fb $ft]
}
puts [format "# overlap set by bands %d and %d" $pair [expr {$pair + 1}]]
puts [format "# least slope in band %d" $slope_at]
puts [format "f_low_ghz = %.4f" [lindex [dict get $curves 0] 0]]
puts [format "f_high_ghz = %.4f" [lindex [dict get $curves 7] 1]]
puts [format "overlap_pct = %.2f" $overlap]
puts [format "vc_lo = %.4f" $vc_lo]
puts [format "vc_hi = %.4f" $vc_hi]
foreach band $bands {
    puts [format "kvco_b%d_ghz_per_v = %.3f" $band [dict get $gains $band]]
}
puts [format "slope_min_ghz_per_v = %.3f" $slope_min]
exit 0
