# mismatch: the spread of the PFD/DAC's pump currents under the specification's mismatch (every
# transistor instance with its own threshold offset, BSIM-CMG delvtrand, drawn from a 15 mV sigma
# normal law), over fixed seeds, for the model bench.
#
# The deck (mismatch::deck): for each seed, a copy of the pump cells of pfddac as the pump window
# bench biases them: the bias at icode ICODE, sixteen dac_unit with dn0 = dn1 = k = vdd (each unit
# conducting through its phi0 switch in series with its phi1 switch) and the up_src with upb = 0,
# every cp pin on its own 0 V probe from one node held at VCP (mid-window). Each copy's cells are
# the netlist's own .subckt bodies, renamed for the copy, each transistor line given its drawn
# delvtrand; nothing else changes. One transient from initial conditions settles every copy at
# once (no operating point: see mismatch::deck).
#
# Draws (mismatch::normal): Tcl's own generator, srand(seed) once a seed, Box-Muller pairs, in
# the order bias devices, unit 0 .. unit 15 devices, up_src devices, each cell's devices in the
# netlist's order. The same seed gives the same draws on every machine.
#
# Results (mismatch::spread, pure Tcl, tested): from the currents of each seed (sixteen units and
# the up source) the units over their seed's mean (units_rel, one list of 16 a seed), the pooled
# one-sigma spread of those (unit_sigma), the up source over its seed's sixteen units (iup_rel)
# and its relative spread (iup_sigma), and the spread of the seeds' mean unit current (icp_sigma:
# the bias's share, which moves the loop's bandwidth).
#
# mismatch::run header netlist dir ?-seeds {1 .. 30}? ?-sigma 0.015? ?-icode 5? ?-vcp 0.35?
# ?-bias_op TERMS? returns that dict with cpu_s, currents (seed -> {units up}) and bias_op (seed ->
# the copy's settled bias, its outputs and inner nodes at the end of the transient, as .ic terms
# for an Xbias: the start of that seed's die deck, benches/model/die.tcl); raises an error when
# ngspice fails or a current or node is missing. TERMS (charge::bias_ic's) start each copy's bias
# at the nominal operating point.

namespace eval mismatch {
    # the settling time of the deck's transient (s): the bias's slowest node is 400 fF on vbn at
    # about 15 uS of the diode at icode 5, 27 ns; a seed whose bias draws a sixth of the nominal
    # current settles six times slower, and at ff such seeds (10, 15, 26) still drift slowly, by
    # 0.27 % from 1.8 to 2 us and by 0.1 % from 9 to 10 us. 2 us, and the last 10 % of it must
    # move a current by under 1 %, a twentieth of the smallest spread measured (22 %).
    variable tset 2e-6
    variable settled 0.01
}

# n normal draws of sigma from seed (a list), repeatable.
proc mismatch::normal {seed n sigma} {
    expr {srand($seed)}
    set out {}
    while {[llength $out] < $n} {
        set u1 [expr {rand()}]
        set u2 [expr {rand()}]
        if {$u1 <= 1e-300} { continue }
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend out [expr {$sigma * $r * cos(6.283185307179586 * $u2)}] [expr {$sigma * $r * sin(6.283185307179586 * $u2)}]
    }
    return [lrange $out 0 [expr {$n - 1}]]
}

# The body of .subckt NAME in a netlist's text: {ports lines}; an error when it is missing.
proc mismatch::subckt {text name} {
    set lines [split $text \n]
    set in 0
    set body {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {!$in} {
            if {[string tolower [lindex $w 0]] eq ".subckt" && [string tolower [lindex $w 1]] eq $name} {
                set in 1
                set ports [lrange $w 2 end]
            }
            continue
        }
        if {[string tolower [lindex $w 0]] eq ".ends"} { return [list $ports $body] }
        lappend body $line
    }
    return -code error "mismatch: no .subckt $name in the netlist"
}

# A copy of a cell named NEW with each transistor line (N...) given the next draw; returns
# {text used} where used is how many draws it took.
proc mismatch::copy {cell new draws} {
    lassign $cell ports body
    set out ".subckt $new [join $ports]\n"
    set i 0
    foreach line $body {
        if {[regexp -nocase {^\s*n} $line]} {
            if {$i >= [llength $draws]} { return -code error "mismatch: too few draws for $new" }
            append out "$line delvtrand=[format %.6e [lindex $draws $i]]\n"
            incr i
        } else {
            append out "$line\n"
        }
    }
    append out ".ends\n"
    return [list $out $i]
}

proc mismatch::count_devices {cell} {
    set n 0
    foreach line [lindex $cell 1] { if {[regexp -nocase {^\s*n} $line]} { incr n } }
    return $n
}

# The pump cells of a netlist's text: a dict {bias CELL unit CELL up CELL} of mismatch::subckt's
# bodies (.subckt bias, dac_unit and up_src); an error when one is missing.
proc mismatch::cells {text} {
    return [dict create bias [mismatch::subckt $text bias] unit [mismatch::subckt $text dac_unit] up [mismatch::subckt $text up_src]]
}

# One seed's copies of the pump cells (CELLS, mismatch::cells'), each transistor instance given its
# draw in the order of the draws: the bias's devices, unit 0 .. unit 15's, the up source's, each
# cell's in the netlist's order. Returns a dict {bias TEXT units {16 TEXTs} up TEXT} of .subckt
# texts named bias_sSEED, dac_unit_sSEED_uU and up_src_sSEED. Every deck of this file takes its
# copies from here, so that a seed is the same die in each of them.
proc mismatch::seed_copies {cells seed sigma} {
    set bias [dict get $cells bias]
    set unit [dict get $cells unit]
    set up [dict get $cells up]
    set need [expr {[mismatch::count_devices $bias] + 16 * [mismatch::count_devices $unit] + [mismatch::count_devices $up]}]
    set draws [mismatch::normal $seed $need $sigma]
    lassign [mismatch::copy $bias bias_s$seed $draws] t used
    set out [dict create bias $t]
    set draws [lrange $draws $used end]
    set units {}
    for {set u 0} {$u < 16} {incr u} {
        lassign [mismatch::copy $unit dac_unit_s${seed}_u$u $draws] t used
        lappend units $t
        set draws [lrange $draws $used end]
    }
    dict set out units $units
    lassign [mismatch::copy $up up_src_s$seed $draws] t used
    dict set out up $t
    return $out
}

proc mismatch::deck {header netlist seeds sigma icode vcp {bias_op {}}} {
    set cells [mismatch::cells [deck::slurp $netlist]]
    set deck "* mismatch: the pump cells of pfddac, [llength $seeds] seeds, delvtrand sigma $sigma V\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\n"
    append deck "vdd vdd 0 {vdd}\nvhi hi 0 {vdd}\nvlo lo 0 0\nvcp cp 0 $vcp\n"
    foreach b {0 1 2 3} { append deck "vic$b icode$b 0 [expr {(($icode >> $b) & 1) ? {{vdd}} : 0}]\n" }
    set probes {}
    foreach s $seeds {
        set copies [mismatch::seed_copies $cells $s $sigma]
        append deck [dict get $copies bias]
        append deck "xb$s icode0 icode1 icode2 icode3 vbn$s vbp$s vbd$s vdd 0 bias_s$s\n"
        for {set u 0} {$u < 16} {incr u} {
            append deck [lindex [dict get $copies units] $u]
            append deck "xu${s}_$u hi hi hi vbn$s cd${s}_$u vdd 0 dac_unit_s${s}_u$u\nvmd${s}_$u cp cd${s}_$u 0\n"
            lappend probes vmd${s}_$u
        }
        append deck [dict get $copies up]
        append deck "xup$s lo vbp$s cu$s vdd 0 up_src_s$s\nvmu$s cp cu$s 0\n"
        lappend probes vmu$s
    }
    # No operating point: from 0 V the first Newton step of one over thirty copies meets a singular
    # matrix at some idle device (a unit's k switch, a bias's start-up device, at ss and ff), and
    # the project counts that as an error. The deck is a transient from initial conditions
    # instead (uic; nothing switches, so it is a settling): every unit's kb at 0 V (its answer
    # with k at vdd), each copy's bias at the nominal bias's operating point (BIAS_OP, terms
    # v(vbn)=, v(xbias.NODE)= from an op of the bias alone), the supply and cp named. The
    # currents are read at TSET and at 0.9 TSET and must agree to 1 % (settled).
    set ic [list "v(vdd)={vdd}" "v(hi)={vdd}" "v(cp)=$vcp"]
    foreach s $seeds {
        for {set u 0} {$u < 16} {incr u} { lappend ic "v(xu${s}_$u.kb)=0" }
        foreach term $bias_op {
            if {![regexp {^v\((vbn|vbp|vbd|xbias\.(\S+))\)=(\S+)$} $term -> node inner v]} { return -code error "mismatch: a bias term '$term' not understood" }
            set to [expr {$inner ne "" ? "xb$s.$inner" : "$node$s"}]
            lappend ic "v($to)=$v"
        }
    }
    foreach b {0 1 2 3} { lappend ic "v(icode$b)=[expr {(($icode >> $b) & 1) ? {{vdd}} : 0}]" }
    append deck ".ic [join $ic]\n"
    variable tset
    foreach p $probes {
        append deck ".meas tran a_$p find i($p) at=[format %.4g [expr {0.9 * $tset}]]\n"
        append deck ".meas tran b_$p find i($p) at=[format %.4g $tset]\n"
    }
    # each copy's settled bias (its outputs and inner nodes), the start of the seed's die deck
    # (benches/model/die.tcl)
    foreach s $seeds {
        foreach node {vbn vbp vbd} { append deck ".meas tran op_${s}_$node find v($node$s) at=[format %.4g $tset]\n" }
        foreach node [deck::inner_nodes $netlist bias] { append deck ".meas tran op_${s}_$node find v(xb$s.$node) at=[format %.4g $tset]\n" }
    }
    # Gear's integration, not the trapezoidal rule: each copy starts from the nominal bias's
    # operating point, not its own, and the trapezoidal rule rings on the stiff nodes of such a
    # start (with wire_c doubled, seed 14's bias at ff stopped on 'Timestep too small' at node rs,
    # 0.47 ns, with any largest step and with 1 fF more on rs; docs/failures/wireload-mismatch-deck-trap.md).
    # Nothing switches in the deck: the settled currents agree with the trapezoidal rule's to 0.05 %.
    append deck ".options method=gear\n.tran 1n [format %.4g $tset] 0 20n uic\n.control\nrun\n"
    append deck "echo mismatch: analysis done\nquit\n.endc\n.end\n"
    return $deck
}

# currents: a dict seed -> {units {16 currents, A, positive} up current}. Returns the spread.
proc mismatch::spread {currents} {
    if {[dict size $currents] < 2} { return -code error "mismatch::spread needs two or more seeds" }
    set rel {}; set all {}; set iup {}; set means {}
    dict for {s c} $currents {
        set units [dict get $c units]
        if {[llength $units] != 16} { return -code error "mismatch::spread: seed $s has [llength $units] units, not 16" }
        foreach x [concat $units [list [dict get $c up]]] {
            if {![string is double -strict $x] || $x <= 0} { return -code error "mismatch::spread: seed $s has a current '$x' that is not positive" }
        }
        set m [expr {[tcl::mathop::+ {*}$units] / 16.0}]
        set r [lmap x $units {expr {$x / $m}}]
        lappend rel $r
        set all [concat $all $r]
        lappend iup [expr {[dict get $c up] / (16.0 * $m)}]
        lappend means $m
    }
    set v 0.0
    foreach x $all { set v [expr {$v + ($x - 1.0) ** 2}] }
    # each seed's 16 relatives have their mean at 1 exactly: 15 degrees of freedom a seed
    set unit_sigma [expr {sqrt($v / ([llength $all] - [llength $rel]))}]
    return [dict create units_rel $rel unit_sigma $unit_sigma iup_rel $iup \
        iup_sigma [mismatch::rel_sigma $iup] icp_sigma [mismatch::rel_sigma $means] seeds [dict size $currents]]
}

proc mismatch::rel_sigma {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set v 0.0
    foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
    return [expr {sqrt($v / ($n - 1)) / $m}]
}

proc mismatch::run {header netlist dir args} {
    set seeds {}
    for {set s 1} {$s <= 30} {incr s} { lappend seeds $s }
    set o [dict create -seeds $seeds -sigma 0.015 -icode 5 -vcp 0.35 -bias_op {}]
    foreach {key value} $args {
        if {![dict exists $o $key]} { return -code error "mismatch::run: unknown option $key" }
        dict set o $key $value
    }
    file mkdir $dir
    deck::spit [file join $dir mismatch.sp] [mismatch::deck $header $netlist [dict get $o -seeds] [dict get $o -sigma] [dict get $o -icode] [dict get $o -vcp] [dict get $o -bias_op]]
    set log [deck::ngspice $dir mismatch.sp]
    if {[string first "mismatch: analysis done" $log] < 0} { return -code error "mismatch: the deck did not reach its end" }
    set currents [dict create]
    foreach s [dict get $o -seeds] {
        set units {}
        for {set u 0} {$u < 16} {incr u} { lappend units [mismatch::current $log vmd${s}_$u] }
        # the probes read the current into the cell from cp: down units draw it (positive), the up
        # source delivers it (negative)
        dict set currents $s [dict create units $units up [expr {-[mismatch::current $log vmu$s]}]]
    }
    set r [mismatch::spread $currents]
    dict set r currents $currents
    dict set r bias_op [mismatch::bias_terms $log [dict get $o -seeds] [deck::inner_nodes $netlist bias]]
    dict set r cpu_s [deck::cpu_seconds mismatch.sp]
    return $r
}

# Each seed's settled bias from the deck's log (op_SEED_NODE measures) as .ic terms for the bias
# instance Xbias of a deck: {v(vbn)=V v(vbp)=V v(vbd)=V v(xbias.NODE)=V ...}, a dict seed -> terms.
proc mismatch::bias_terms {log seeds inner} {
    set bop [dict create]
    foreach s $seeds {
        set terms {}
        foreach node [concat {vbn vbp vbd} $inner] {
            set v [deck::measured $log op_${s}_$node]
            lappend terms [expr {$node in {vbn vbp vbd} ? "v($node)=$v" : "v(xbias.$node)=$v"}]
        }
        dict set bop $s $terms
    }
    return $bop
}

proc mismatch::current {log probe} {
    foreach w {a b} {
        if {![regexp -line -nocase "^\\s*${w}_$probe\\s*=\\s*(\\S+)" $log -> $w] || ![string is double -strict [set $w]]} {
            return -code error "mismatch: no current for $probe in the log"
        }
    }
    variable settled
    if {abs($b - $a) > $settled * abs($b)} { return -code error "mismatch: $probe has not settled ([format %.4g $a] A, then [format %.4g $b] A)" }
    return $b
}
