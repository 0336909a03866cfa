# pump_window: the control window of the PFD/DAC charge pump.
#
# The window is the range of the pump output voltage (cp, the loop filter's node) over which the
# up current and the down unit current both stay within 10 % of their values at mid-window.
#
# The deck is a DC sweep of the pump cells of pfddac: the bias, the sixteen dac_unit and the
# up_src, each of them as in pfddac, with their own inputs held at static levels so that every
# current is on (dn0 = dn1 = k = vdd, so each unit conducts through its phi0 switch in series with its phi1 switch, the
# path of the larger drop; upb = 0). The down units and the up source have
# their cp pins on two 0 V probes from one node, which a single ideal source sweeps from 0 to vdd
# in 5 mV steps: nothing else stands between the source and the cells. The bias is at icode = 7
# unless told otherwise. The figures per unit are the sixteen-unit totals divided by 16.
#
# Mid-window, by a fixed iteration: the centre starts at vdd/2; the window is the widest range
# around the centre, contiguous with it, where both currents are within 10 % of their values at
# the centre (edges interpolated between sweep points); the centre then moves to the middle of
# that range and the window is taken again. That is done twice (two re-centrings), and the third
# window is the answer; its centre is "mid-window".
#
# pump_window header netlist root dir ?icode?
#   header   the corner's header file (models, .temp, .param vdd rfac cfac wire_c)
#   netlist  the leaf cells' netlist file (build/xschem cells, or $SIGNOFF_NETLIST)
#   root     the project's root (its build/spice/.spiceinit serves when SPICE_USERINIT_DIR is unset)
#   dir      the run folder; the deck, its log and its data are written there
# Returns {vc_lo vc_hi} in volts. pump_window_detail takes the same arguments and returns a dict
# with vc_lo vc_hi vc_mid iup_ua idn_ua (per unit, at vc_mid) and match_pct (up over down, -1).
# Raises an error when ngspice fails, its log lacks the end of the analysis, the data are missing
# or garbled, or no window is found.

namespace eval pump_window_ns {
    variable tolerance 0.10
    variable recentres 2
    variable step 0.005
}

# The header's supply, in volts, from its `.param vdd=...` line.
proc pump_window_ns::header_vdd {header} {
    if {![file readable $header]} { return -code error "pump_window: no header file $header" }
    set f [open $header]; set text [read $f]; close $f
    if {![regexp -line -nocase {^\s*\.param\s+.*\mvdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {
        return -code error "pump_window: the header $header sets no vdd parameter"
    }
    return $vdd
}

# Interpolated value of the curve (xs, ys) at x; xs ascending.
proc pump_window_ns::at {xs ys x} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    for {set i 1} {$i < $n} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i-1}]]
            set y0 [lindex $ys [expr {$i-1}]]; set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}]
        }
    }
    return [lindex $ys end]
}

# The edge of the range around centre c where |y/yc - 1| <= tol, walking in direction dir (+1 up,
# -1 down) from the sample nearest c; the crossing is interpolated. Returns the edge, or the end
# of the sweep when the curve never leaves the band.
proc pump_window_ns::edge {xs ys c yc tol dir} {
    set n [llength $xs]
    # first sample strictly beyond c in the direction of travel
    if {$dir > 0} {
        for {set i 0} {$i < $n && [lindex $xs $i] <= $c} {incr i} {}
        set prevx $c; set prevd [expr {abs(1.0*$yc/$yc - 1)}]
        for {} {$i < $n} {incr i} {
            set x [lindex $xs $i]; set d [expr {abs([lindex $ys $i]/$yc - 1)}]
            if {$d > $tol} {
                return [expr {$prevx + ($x-$prevx)*($tol-$prevd)/($d-$prevd)}]
            }
            set prevx $x; set prevd $d
        }
        return [lindex $xs end]
    } else {
        for {set i [expr {$n-1}]} {$i >= 0 && [lindex $xs $i] >= $c} {incr i -1} {}
        set prevx $c; set prevd 0.0
        for {} {$i >= 0} {incr i -1} {
            set x [lindex $xs $i]; set d [expr {abs([lindex $ys $i]/$yc - 1)}]
            if {$d > $tol} {
                return [expr {$prevx + ($x-$prevx)*($tol-$prevd)/($d-$prevd)}]
            }
            set prevx $x; set prevd $d
        }
        return [lindex $xs 0]
    }
}

# The window from two current curves on one voltage axis, by the iteration described above.
# Returns a dict vc_lo vc_hi vc_mid iup idn. Errors when the data are unusable or no window is
# found (a current at the centre that is not positive, or a window of no width).
proc pump_window_ns::from_curves {vs iup idn start} {
    variable tolerance
    variable recentres
    set n [llength $vs]
    if {$n < 3 || [llength $iup] != $n || [llength $idn] != $n} {
        return -code error "pump_window: the sweep holds [llength $vs] voltages, [llength $iup] up and [llength $idn] down currents"
    }
    foreach v [concat $vs $iup $idn] {
        if {![string is double -strict $v]} { return -code error "pump_window: a value of the sweep is not a number: $v" }
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $vs $i] <= [lindex $vs [expr {$i-1}]]} { return -code error "pump_window: the sweep's voltages do not ascend" }
    }
    set c $start
    for {set pass 0} {$pass <= $recentres} {incr pass} {
        if {$c <= [lindex $vs 0] || $c >= [lindex $vs end]} {
            return -code error "pump_window: no window: the centre $c V lies outside the sweep"
        }
        set iu [at $vs $iup $c]; set id [at $vs $idn $c]
        if {$iu <= 0 || $id <= 0 || $iu < 0.1*[tcl::mathfunc::max {*}$iup] || $id < 0.1*[tcl::mathfunc::max {*}$idn]} {
            return -code error "pump_window: no window: at $c V the up current is $iu A and the down current $id A, under a tenth of the largest on its curve"
        }
        set lo [expr {max([edge $vs $iup $c $iu $tolerance -1], [edge $vs $idn $c $id $tolerance -1])}]
        set hi [expr {min([edge $vs $iup $c $iu $tolerance 1], [edge $vs $idn $c $id $tolerance 1])}]
        if {!($hi > $lo)} { return -code error "pump_window: no window around $c V" }
        set result [dict create vc_lo $lo vc_hi $hi vc_mid $c iup $iu idn $id]
        set c [expr {($lo + $hi)/2.0}]
    }
    return $result
}

proc pump_window_detail {header netlist root dir {icode 7}} {
    set vdd [pump_window_ns::header_vdd $header]
    if {![file readable $netlist]} { return -code error "pump_window: no netlist file $netlist" }
    if {![string is integer -strict $icode] || $icode < 0 || $icode > 15} {
        return -code error "pump_window: icode must be 0 to 15, not $icode"
    }
    file mkdir $dir
    set deck [file join $dir pump_window.sp]
    set data [file join $dir pump_window.dat]
    set log [file join $dir pump_window.log]
    file delete -force $data $log
    set lines [list "* pump_window: DC sweep of the pump cells of pfddac" \
        ".include [file normalize $header]" ".include [file normalize $netlist]" \
        "vdd vdd 0 {vdd}" "vss vss 0 0"]
    for {set b 0} {$b < 4} {incr b} {
        lappend lines "vic$b icode$b 0 [expr {(($icode >> $b) & 1) ? "{vdd}" : 0}]"
    }
    lappend lines "Xbias icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss bias" \
        "vhi hi 0 {vdd}" "vlo lo 0 0" "vcp cp 0 0" "vmu cp cpu 0" "vmd cp cpd 0" \
        "Xup lo vbp cpu vdd vss up_src"
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "Xu$i hi hi hi vbn cpd vdd vss dac_unit"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "dc vcp 0 $vdd $pump_window_ns::step" \
        "wrdata [file normalize $data] -i(vmu) i(vmd)" "echo pump_window: analysis done" \
        ".endc" ".end"
    set f [open $deck w]; puts $f [join $lines \n]; close $f
    # ngspice's start-up file (one thread, the kit's OSDI model): signoff's, or the project's.
    if {![info exists ::env(SPICE_USERINIT_DIR)] && [file exists [file join $root build spice .spiceinit]]} {
        set ::env(SPICE_USERINIT_DIR) [file normalize [file join $root build spice]]
    }
    if {[catch {exec ngspice -b $deck > $log 2>@1} said]} {
        return -code error "pump_window: ngspice failed ([string range $said 0 200]); see $log"
    }
    set f [open $log]; set text [read $f]; close $f
    if {![string match "*pump_window: analysis done*" $text] || [regexp -nocase {error|aborted|solution failed|too small} $text]} {
        return -code error "pump_window: the DC analysis did not complete; see $log"
    }
    if {![file readable $data]} { return -code error "pump_window: ngspice wrote no data; see $log" }
    set f [open $data]; set rows [split [string trim [read $f]] \n]; close $f
    set vs {}; set iup {}; set idn {}
    foreach row [lrange $rows 1 end] {
        set w [regexp -all -inline {\S+} $row]
        if {[llength $w] != 3} { return -code error "pump_window: a garbled line in $data: $row" }
        lassign $w v u d
        lappend vs $v
        lappend iup [expr {$u/16.0}]
        lappend idn [expr {$d/16.0}]
    }
    set r [pump_window_ns::from_curves $vs $iup $idn [expr {$vdd/2.0}]]
    return [dict create vc_lo [dict get $r vc_lo] vc_hi [dict get $r vc_hi] \
        vc_mid [dict get $r vc_mid] iup_ua [expr {[dict get $r iup]*1e6}] \
        idn_ua [expr {[dict get $r idn]*1e6}] \
        match_pct [expr {100.0*([dict get $r iup]/[dict get $r idn] - 1)}]]
}

proc pump_window {header netlist root dir {icode 7}} {
    set r [pump_window_detail $header $netlist $root $dir $icode]
    return [list [dict get $r vc_lo] [dict get $r vc_hi]]
}
