# Shared parts of the divider and retimer dev benches (mmd_ratio.tcl, mmd_seq.tcl,
# mmd_power.tcl): the deck around the mmd and the retimer as the loop loads them, the run, and
# the edge bookkeeping. Sourced from the project root; every failure raises an error.
#
# The deck: the clock is an ideal pulse (15 ps edges) into a drv leaf, whose 2-fin output stage
# is the real source impedance that drives clk, so the mmd and both retime flops see a real
# inverter edge, as from the ring. (A resistor between the pulse and the drv input made a
# sub-picosecond to 5 ps pole on which ngspice stopped with "timestep too small".) The ratio bits come from
# drv leaves, fed from the rails (static) or from a PWL with 15 ps edges (mmd_seq.tcl). div is
# loaded by the retimer, phi0 and phi1 each by four 2-fin inverters (the PFD/DAC inputs) and phi0
# also by 0.5 fF (the logic's input bridge). Each load inverter's output carries 0.5 fF (the
# next gate inside the PFD/DAC): left bare, those nodes held only device charge, and ngspice
# stopped on them with "timestep too small". The mmd, the retimer and the rest have separate
# supplies, so their power is read apart.

set root [pwd]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root scripts corners.tcl]

namespace eval mmdbench {}

proc mmdbench::header {corner} {
    return [corner_header $corner]
}

# The deck's text. f in Hz; ratio_lines: SPICE lines that drive nets r0s..r4s; tstop in s.
proc mmdbench::deck {corner f ratio_lines tstop {extra ""}} {
    global root
    set T [expr {1.0 / $f}]
    set text "* mmd and retime dev bench: corner $corner, clock [format %.4g [expr {$f/1e9}]] GHz\n"
    append text [mmdbench::header $corner]
    foreach c {drv div23 mmd_last mmd_negff retime_ff} {
        append text ".include [file join $root build xschem $c.spice]\n"
    }
    append text ".include [file join $root spice mmd.sp]\n.include [file join $root spice retime.sp]\n"
    append text ".param T=$T\n"
    append text {
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
Vddr vddr 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {2*T} 15p 15p {T/2-15p} {T})
Xck clksrc clk vdd 0 drv
}
    append text $ratio_lines\n
    foreach k {0 1 2 3 4} {
        append text "Xr$k r${k}s ratio$k vdd 0 drv\n"
    }
    append text {
Xmmd clk ratio0 ratio1 ratio2 ratio3 ratio4 div vddm 0 mmd
Xrt clk div phi0 phi1 vddr 0 retime
.subckt ldinv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends
Xl0a phi0 l0a vdd 0 ldinv
Xl0b phi0 l0b vdd 0 ldinv
Xl0c phi0 l0c vdd 0 ldinv
Xl0d phi0 l0d vdd 0 ldinv
Xl1a phi1 l1a vdd 0 ldinv
Xl1b phi1 l1b vdd 0 ldinv
Xl1c phi1 l1c vdd 0 ldinv
Xl1d phi1 l1d vdd 0 ldinv
Cbr phi0 0 0.5f
Co0a l0a 0 0.5f
Co0b l0b 0 0.5f
Co0c l0c 0 0.5f
Co0d l0d 0 0.5f
Co1a l1a 0 0.5f
Co1b l1b 0 0.5f
Co1c l1c 0 0.5f
Co1d l1d 0 0.5f
}
    append text $extra\n
    append text ".tran [expr {$T / 50}] $tstop 0 [expr {$T / 50}] uic\n"
    append text ".options method=trap\n"
    append text ".control\nset wr_vecnames\nset wr_singlescale\nrun\nwrdata waves.txt v(clk) v(div) v(phi0) v(phi1)\n.endc\n.end\n"
    return $text
}

# Static ratio: r0s..r4s tied to the rails.
proc mmdbench::static_ratio {n} {
    set lines ""
    for {set k 0} {$k < 5} {incr k} {
        set v [expr {($n >> $k) & 1 ? "{vdd}" : "0"}]
        append lines "Vr$k r${k}s 0 $v\n"
    }
    return $lines
}

# Runs DECKTEXT in DIR; returns the waveform dict (time, clk, div, phi0, phi1).
proc mmdbench::run {dir decktext} {
    file mkdir $dir
    deck::spit [file join $dir bench.sp] $decktext
    deck::ngspice $dir bench.sp
    set w [measure::read_wrdata [file join $dir waves.txt]]
    set out $w
    foreach key [dict keys $w] {
        if {[regexp {^v\((\w+)\)$} $key -> n] || [regexp {^(clk|div|phi0|phi1|ratio\d)$} $key -> n]} {
            dict set out $n [dict get $w $key]
        }
    }
    foreach n {clk div phi0 phi1} {
        if {![dict exists $out $n]} { return -code error "the waveform file of $dir has no $n" }
    }
    return $out
}

# Edges of a named waveform at vdd/2.
proc mmdbench::edges {w name vdd edge} {
    measure::crossings [dict get $w time] [dict get $w $name] [expr {$vdd / 2.0}] $edge
}

# Number of elements of ascending list L in [a, b).
proc mmdbench::count_in {l a b} {
    set n 0
    foreach t $l { if {$t >= $a && $t < $b} { incr n } }
    return $n
}

# The last element of ascending list L before t, or "".
proc mmdbench::last_before {l t} {
    set r ""
    foreach x $l { if {$x < $t} { set r $x } else break }
    return $r
}

proc mmdbench::first_after {l t} {
    foreach x $l { if {$x > $t} { return $x } }
    return ""
}

# Timing of one run: for every div period after `skip` div edges, the clock periods it holds;
# div and phi pulse widths; where the div edges fall against the clock's rising edges; the delay
# from div to phi0. Returns a dict.
proc mmdbench::timing {w vdd skip} {
    set ck [mmdbench::edges $w clk $vdd rise]
    set dr [mmdbench::edges $w div $vdd rise]
    set df [mmdbench::edges $w div $vdd fall]
    set p0r [mmdbench::edges $w phi0 $vdd rise]
    set p0f [mmdbench::edges $w phi0 $vdd fall]
    set p1r [mmdbench::edges $w phi1 $vdd rise]
    set p1f [mmdbench::edges $w phi1 $vdd fall]
    if {[llength $dr] < $skip + 2} { return -code error "only [llength $dr] div edges" }
    set T [expr {([lindex $ck end] - [lindex $ck 10]) / ([llength $ck] - 11)}]
    set counts {}; set wdiv {}; set w0 {}; set w1 {}; set after {}; set before {}; set d0 {}; set d01 {}
    set tend [lindex $ck end-1]
    for {set i $skip} {$i < [llength $dr] - 1} {incr i} {
        set a [lindex $dr $i]; set b [lindex $dr [expr {$i + 1}]]
        if {$b > $tend} break
        lappend counts [mmdbench::count_in $ck $a $b]
        set f [mmdbench::first_after $df $a]
        if {$f ne ""} { lappend wdiv [expr {($f - $a) / $T}] }
        set c [mmdbench::last_before $ck $a]
        lappend after [expr {$a - $c}]
        lappend before [expr {[mmdbench::first_after $ck $a] - $a}]
        set r0 [mmdbench::first_after $p0r $a]
        if {$r0 ne "" && $r0 < $b} {
            lappend d0 [expr {$r0 - $a}]
            set f0 [mmdbench::first_after $p0f $r0]
            if {$f0 ne ""} { lappend w0 [expr {($f0 - $r0) / $T}] }
            set r1 [mmdbench::first_after $p1r $r0]
            if {$r1 ne ""} {
                lappend d01 [expr {($r1 - $r0) / $T}]
                set f1 [mmdbench::first_after $p1f $r1]
                if {$f1 ne ""} { lappend w1 [expr {($f1 - $r1) / $T}] }
            }
        }
    }
    if {[llength $counts] == 0} { return -code error "no whole div period inside the run" }
    return [dict create T $T counts $counts div_width $wdiv phi0_width $w0 phi1_width $w1 \
        div_after_rise $after div_before_rise $before div_to_phi0 $d0 phi0_to_phi1 $d01]
}

proc mmdbench::range {l} {
    if {[llength $l] == 0} { return "none none" }
    set s [lsort -real $l]
    return [list [lindex $s 0] [lindex $s end]]
}
