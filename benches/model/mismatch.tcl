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
# Draws (mismatch::normal, through mismatch::seed_copies): Tcl's own generator, srand(seed) once a
# seed, Box-Muller pairs, in the order bias devices, unit 0 .. unit 15 devices, up_src devices,
# each cell's devices in the netlist's order. The same seed gives the same draws on every machine,
# and the same die in every deck of this file.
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
#
# mismatch::law (below): each seed's icode law, its mean unit current at every icode 0..15 (the
# same dies), and the least and largest step over the seeds and codes.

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

# The initial conditions of seed S's bias copy (instance xbS, outputs vbnS, vbpS, vbdS) from the
# terms BIAS_OP of an Xbias (v(vbn)=V, v(vbp)=V, v(vbd)=V, v(xbias.NODE)=V): a list of .ic terms.
proc mismatch::copy_ic {s bias_op} {
    set ic {}
    foreach term $bias_op {
        if {![regexp {^v\((vbn|vbp|vbd|xbias\.(\S+))\)=(\S+)$} $term -> node inner v]} { return -code error "mismatch: a bias term '$term' not understood" }
        lappend ic "v([expr {$inner ne "" ? "xb$s.$inner" : "$node$s"}])=$v"
    }
    return $ic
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
        lappend ic {*}[mismatch::copy_ic $s $bias_op]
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

# ---------------------------------------------------------------------------------------------
# The icode law of each seed: mismatch::law (the decks mismatch::law_deck and mismatch::units_deck;
# their reading mismatch::law_vbn, mismatch::law_read and mismatch::law_settle; the figures
# mismatch::law_steps, pure and tested).
#
# The quantity: the seed's mean unit current, the sum of its sixteen dac_unit currents over 16,
# at every icode 0..15, cp at VCP: what mismatch::run reads at one code (the spread of it over the
# seeds is its icp_sigma). Each seed is the same die as in mismatch::run: its bias and its sixteen
# units are mismatch::seed_copies' copies, the same draws in the same order (the bias's devices
# first, then the units'). It is measured in two decks, since the bias alone sets vbn and the
# units turn vbn into their current, with nothing of theirs acting back on the bias at DC (their
# gates draw no current):
#  1. mismatch::law_deck: the copies of the bias alone (no units, no up source: only their gate
#     capacitance would hang on vbn and vbp), the icode bits as PWL sources that step the code 0,
#     1, 3, 2, .. 8 (law_order) in one transient from initial conditions (each copy at the nominal
#     bias's operating point at icode 0, as in mismatch::deck): code 0 held for law_t0, every later
#     code for law_hold or longer (law_tend). Each copy's vbn, a port of the cell, is read at the
#     end of each code's hold and a tenth of law_hold before it. Nothing here reads the bias's
#     inner nodes or counts its devices beyond the netlist's .subckt (the initial conditions name
#     the inner nodes that charge::bias_ic read from the netlist).
#  2. mismatch::units_deck: each seed's sixteen units with their gates on a source that takes the
#     seed's 32 vbn reads one after the other (a DC sweep of an index, each read held for
#     law_repeat points, the last of them read: each point starts from the one before, so a held
#     read gives Newton's iteration more turns; with one point a read, reads of the same vbn
#     parted by up to 5e-4 of the current at ngspice's default tolerance), cp at VCP; each seed's
#     units on one 0 V probe, whose current is 16 times the seed's mean unit current.
# Not the current that the bias sends into its own vbn diode: that needs a probe inside the cell,
# and the units mirror vbn each with its own offset, so their mean follows the diode's current by
# a ratio that moves with the current (a degenerated mirror's offset weighs less at a higher
# current); the units' own deck reads the current the loop sees. Measured (scratch runs at tt,
# 2026-12-22 06:15 UTC, schematic, the bias's binary-weighted branches before the thermometer, cp
# at 0.35 V): at icode 5 the law's mean unit current of each
# of the 30 seeds came within 1.2e-5 of mismatch::run's at icode 5 (its own deck, 16 units and
# the up source on each bias); the model bench checks that agreement at its own icode (within 1 %,
# the unit spread deck's own settling).
#
# Settling (law_settle): a code whose mean unit current moved by more than law_settled of its
# seed's own mean step, (I(15) - I(0)) / 15, over the last tenth of law_hold has not settled, and
# fails the bench; so does any value missing from a log. A settling of time constant tau moves
# over that tenth by what it has left times exp(law_hold / (10 tau)) - 1: with tau up to half a
# hold (300 ns; the slowest seen, seed 8 at icode 1 at tt on the binary-weighted branches, some
# 90 ns) a move under 0.001 of a step leaves under 0.005 of one. The steps (law_steps): each
# seed's I(k+1) - I(k) over its own mean step, the least and the largest over the seeds and codes
# (with the seed and the code), and the count of falling steps (I(k+1) < I(k)).
#
# The code changes (law_order, law_edge_levels). The deck holds the codes in a Gray code's order,
# one bit changing from each code to the next, so that one of the bias's inverters turns over at a
# time; each change of a bit is a ramp over law_edge with a PWL corner at each of law_edge_levels
# (fractions of the change). After each corner ngspice takes a step of a tenth of the interval to
# the next and at most doubles it, so the corners bound how far a bit moves in one step while the
# inverters and steering switches turn over. Scratch decks (2026-12-22 05:40 to 07:20 UTC,
# schematic) stopped on 'Timestep too small' at a node of a copy (vn, db0, icn0), and every
# smaller step failed after it: with the codes in their own order 0..15 and a plain ramp (one
# corner, 1 ns) at tt, or corners a tenth of the change apart between 0.3 and 0.7 at tt, in a step
# that moved a bit by some 40 to 80 mV through the middle of its change; and with the levels below
# at ff on the bias of sixteen single branches steered by a tree of pass switches (the cell as
# the thermometer redrew it), where icode0 fell as icode1 rose (1 to 2; 5 of the 30 seeds alone
# stopped there). A deck of one nominal bias from its operating point, a bit ramped over 100 ns,
# passed with a largest step of 8 ns (56 mV a step) and stopped with 12 ns. In the Gray order,
# with the levels below, every seed alone and the 30 together ran at tt, ss and ff on both cells
# (the binary-weighted branches and the thermometer). The corners cost some 37 time points a
# change, most of the deck's.

namespace eval mismatch {
    # the first code's hold, from the nominal bias's point: mismatch::run's own settling (tset)
    variable law_t0 2e-6
    # every later code's hold: a step of the code from a settled point (without the units' gates,
    # vbn carries its 400 fF alone, and settles as the diode's current: slowest at the low codes).
    # A code's hold is the larger of law_hold and law_hold_q / (icode + 1): 1.8 us at icode 1,
    # 1.2, 0.9 and 0.72 us at 2, 3 and 4. With 0.6 us at every code the model bench's run at ss
    # (2026-12-22 06:31 UTC, the binary-weighted branches, the codes in their own order) settled
    # within 0.00087 of a step, seed 8 at icode 1 (vbn moving 24 uV over the hold's last 60 ns),
    # and every seed moved most at icode 1 (some 10 uV), less at 2, 3 and 4, under 1 uV from 5 on;
    # at tt a 0.2 us hold left moves of up to 180 uV (0.008 of a step) and 0.6 us under 1.5 uV
    variable law_hold 0.6e-6
    variable law_hold_q 3.6e-6
    # the largest time step: Gear's steps across a settled hold
    variable law_tmax 100e-9
    variable law_edge 2e-9
    variable law_edge_levels {0.3 0.4 0.45 0.5 0.55 0.6 0.7 1}
    variable law_settled 0.001
    variable law_repeat 3
    # the codes in the order the deck holds them: a Gray code, one bit changing at a time (see
    # above)
    variable law_order {0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8}
}

# The end of the hold at place P of law_order in the law deck (s): the first code's law_t0, then
# each later code's hold, the larger of law_hold and law_hold_q / (icode + 1).
proc mismatch::law_tend {p} {
    variable law_t0
    variable law_hold
    variable law_hold_q
    variable law_order
    set t $law_t0
    for {set j 1} {$j <= $p} {incr j} { set t [expr {$t + max($law_hold, $law_hold_q / ([lindex $law_order $j] + 1.0))}] }
    return $t
}

# The icode bit B's PWL points in the law deck: the first code's bit at the start, each change at
# the end of a hold, over law_edge with a corner at each of law_edge_levels.
proc mismatch::law_bit {b} {
    variable law_edge
    variable law_edge_levels
    variable law_order
    set first [expr {([lindex $law_order 0] >> $b) & 1}]
    set pts [list 0 [expr {$first ? "{vdd}" : 0}]]
    for {set p 1} {$p < 16} {incr p} {
        set was [expr {([lindex $law_order [expr {$p - 1}]] >> $b) & 1}]
        set is [expr {([lindex $law_order $p] >> $b) & 1}]
        if {$was == $is} { continue }
        set t [mismatch::law_tend [expr {$p - 1}]]
        lappend pts [format %.6e $t] [expr {$was ? "{vdd}" : 0}]
        foreach f $law_edge_levels {
            set v [expr {$is ? $f : 1 - $f}]
            lappend pts [format %.6e [expr {$t + $f * $law_edge}]] [expr {$v == 0 ? 0 : $v == 1 ? "{vdd}" : "{[format %.4g $v]*vdd}"}]
        }
    }
    return $pts
}

# The law's bias deck (1, above): the seeds' copies of the bias, the codes 0..15 in one transient.
# BIAS_OP: terms v(vbn)=, v(vbp)=, v(vbd)=, v(xbias.NODE)= of the nominal bias at icode 0
# (charge::bias_ic's), each copy's start.
proc mismatch::law_deck {header netlist seeds sigma {bias_op {}}} {
    variable law_hold
    variable law_order
    if {[lsort -integer $law_order] ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} { return -code error "mismatch law: the order of the codes must hold each of 0..15 once" }
    variable law_tmax
    variable law_edge
    set cells [mismatch::cells [deck::slurp $netlist]]
    set deck "* mismatch law: the bias of [llength $seeds] seeds at every icode, delvtrand sigma $sigma V\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\nvdd vdd 0 {vdd}\n"
    foreach b {0 1 2 3} { append deck "vic$b icode$b 0 pwl([join [mismatch::law_bit $b]])\n" }
    foreach s $seeds {
        append deck [dict get [mismatch::seed_copies $cells $s $sigma] bias]
        append deck "xb$s icode0 icode1 icode2 icode3 vbn$s vbp$s vbd$s vdd 0 bias_s$s\n"
    }
    set ic [list "v(vdd)={vdd}"]
    foreach s $seeds { lappend ic {*}[mismatch::copy_ic $s $bias_op] }
    foreach b {0 1 2 3} { lappend ic "v(icode$b)=[expr {(([lindex $law_order 0] >> $b) & 1) ? {{vdd}} : 0}]" }
    append deck ".ic [join $ic]\n"
    foreach s $seeds {
        for {set k 0} {$k < 16} {incr k} {
            set te [mismatch::law_tend [lsearch -exact $law_order $k]]
            append deck ".meas tran la_${s}_$k find v(vbn$s) at=[format %.6e [expr {$te - 0.1 * $law_hold}]]\n"
            append deck ".meas tran lb_${s}_$k find v(vbn$s) at=[format %.6e $te]\n"
        }
    }
    # Gear's integration, as mismatch::deck (its reasons: each copy starts from the nominal bias's
    # point); the run ends one edge after the last read
    append deck ".options method=gear klu\n.tran 1n [format %.6e [expr {[mismatch::law_tend 15] + $law_edge}]] 0 [format %.4g $law_tmax] uic\n"
    append deck ".control\nrun\necho mismatch law: analysis done\nquit\n.endc\n.end\n"
    return $deck
}

# Each seed's vbn reads from the law deck's log: a dict seed -> {a0 b0 a1 b1 .. a15 b15} (V); an
# error when one is missing or not a number.
proc mismatch::law_vbn {log seeds} {
    set out [dict create]
    foreach s $seeds {
        set vs {}
        for {set k 0} {$k < 16} {incr k} {
            foreach w {a b} {
                if {[catch {deck::measured $log l${w}_${s}_$k} v]} { return -code error "mismatch law: no vbn for seed $s at icode $k in the log" }
                lappend vs $v
            }
        }
        dict set out $s $vs
    }
    return $out
}

# The law's units deck (2, above): each seed's sixteen units (mismatch::seed_copies, the same
# draws as mismatch::run's) with their gates on a source that takes the seed's 32 vbn values
# (VBNS, law_vbn's dict) at the points 0 .. 31 of a DC sweep of the index sel; their cp pins on
# one 0 V probe (vml SEED) from cp at VCP, read at every point.
proc mismatch::units_deck {header netlist seeds sigma vcp vbns} {
    variable law_repeat
    set cells [mismatch::cells [deck::slurp $netlist]]
    set deck "* mismatch law: the sixteen units of [llength $seeds] seeds at each seed's vbn of every icode, delvtrand sigma $sigma V\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\nvdd vdd 0 {vdd}\nvhi hi 0 {vdd}\nvcp cp 0 $vcp\nvsel sel 0 0\n"
    foreach s $seeds {
        if {![dict exists $vbns $s] || [llength [dict get $vbns $s]] != 32} { return -code error "mismatch law: seed $s has no 32 vbn values" }
        set pts {}
        set i 0
        foreach v [dict get $vbns $s] {
            if {![string is double -strict $v]} { return -code error "mismatch law: seed $s has a vbn '$v'" }
            for {set r 0} {$r < $law_repeat} {incr r} { lappend pts $i $v; incr i }
        }
        set units [dict get [mismatch::seed_copies $cells $s $sigma] units]
        for {set u 0} {$u < 16} {incr u} {
            append deck [lindex $units $u]
            append deck "xu${s}_$u hi hi hi g$s cl$s vdd 0 dac_unit_s${s}_u$u\n"
        }
        append deck "bg$s g$s 0 v = pwl(v(sel), [join $pts {, }])\nvml$s cp cl$s 0\n"
    }
    foreach s $seeds {
        for {set i 0} {$i < 32} {incr i} { append deck ".meas dc lu_${s}_$i find i(vml$s) at=[expr {($i + 1) * $law_repeat - 1}]\n" }
    }
    # gmin stepping without the first Newton step for the first point (pump_codes' first method:
    # an idle switch of a unit can meet a singular matrix from 0 V), each later point from the last
    append deck ".options noopiter klu\n.dc vsel 0 [expr {32 * $law_repeat - 1}] 1\n.control\nrun\necho mismatch law units: analysis done\nquit\n.endc\n.end\n"
    return $deck
}

# Each seed's mean unit current at both reads of every code from the units deck's log: a dict
# seed -> {a {16 currents} b {16 currents}} (A, the probe's current over 16); an error when one is
# missing, not a number or not positive.
proc mismatch::law_read {log seeds} {
    set out [dict create]
    foreach s $seeds {
        set a {}; set b {}
        for {set k 0} {$k < 16} {incr k} {
            foreach w {a b} i [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
                if {[catch {deck::measured $log lu_${s}_$i} x] || $x <= 0} { return -code error "mismatch law: no unit current for seed $s at icode $k in the log" }
                lappend $w [expr {$x / 16.0}]
            }
        }
        dict set out $s [dict create a $a b $b]
    }
    return $out
}

# The laws from law_read's reads: a dict seed -> {16 currents} (the reads at the end of each
# hold), and the largest move over a hold's last tenth in the seed's own mean step; an error
# naming the seed and the code when that move exceeds TOL (law_settled unless given).
proc mismatch::law_settle {reads {tol ""}} {
    if {$tol eq ""} { variable law_settled; set tol $law_settled }
    set laws [dict create]
    set worst 0.0
    dict for {s r} $reads {
        set a [dict get $r a]
        set b [dict get $r b]
        if {[llength $a] != 16 || [llength $b] != 16} { return -code error "mismatch law: seed $s has [llength $b] codes, not 16" }
        set lsb [expr {([lindex $b 15] - [lindex $b 0]) / 15.0}]
        if {!($lsb > 0)} { return -code error "mismatch law: seed $s does not rise from icode 0 to 15" }
        for {set k 0} {$k < 16} {incr k} {
            set move [expr {abs([lindex $b $k] - [lindex $a $k]) / $lsb}]
            if {$move > $tol} { return -code error "mismatch law: seed $s at icode $k has not settled (moved [format %.3f $move] of its mean step over the last tenth of its hold)" }
            if {$move > $worst} { set worst $move }
        }
        dict set laws $s $b
    }
    return [list $laws $worst]
}

# The law's figures from LAWS, a dict seed -> the seed's mean unit current at icode 0..15 (16
# positive numbers): each step I(k+1) - I(k) over the seed's own mean step (I(15) - I(0)) / 15.
# Returns a dict: least {lsb SEED CODE} and largest {lsb SEED CODE} (CODE the step's lower code,
# the first in seed then code order on a tie), falling (the steps with I(k+1) < I(k)), steps (15
# a seed) and seeds. An error when a seed has not 16 values, a value is not a positive number, a
# seed's law does not rise from 0 to 15, or there are no seeds.
proc mismatch::law_steps {laws} {
    if {[dict size $laws] < 1} { return -code error "mismatch::law_steps: no seeds" }
    set least {}; set largest {}
    set falling 0
    dict for {s iv} $laws {
        if {[llength $iv] != 16} { return -code error "mismatch::law_steps: seed $s has [llength $iv] codes, not 16" }
        foreach x $iv {
            if {![string is double -strict $x] || !($x > 0)} { return -code error "mismatch::law_steps: seed $s has a current '$x' that is not a positive number" }
        }
        set lsb [expr {([lindex $iv 15] - [lindex $iv 0]) / 15.0}]
        if {!($lsb > 0)} { return -code error "mismatch::law_steps: seed $s does not rise from icode 0 to 15" }
        for {set k 0} {$k < 15} {incr k} {
            set st [expr {[lindex $iv [expr {$k + 1}]] - [lindex $iv $k]}]
            if {$st < 0} { incr falling }
            set r [expr {$st / $lsb}]
            if {$least eq {} || $r < [lindex $least 0]} { set least [list $r $s $k] }
            if {$largest eq {} || $r > [lindex $largest 0]} { set largest [list $r $s $k] }
        }
    }
    return [dict create least $least largest $largest falling $falling steps [expr {15 * [dict size $laws]}] seeds [dict size $laws]]
}

# mismatch::law header netlist dir ?-seeds {1 .. 30}? ?-sigma 0.015? ?-vcp 0.35? ?-bias_op TERMS?
# runs both decks in DIR (law.sp, law_units.sp) and returns law_steps' dict with laws (seed ->
# 16 currents), settle (the largest move over a hold's last tenth, in mean steps) and cpu_s (both
# decks'). TERMS: the nominal bias's operating point at icode 0 (charge::bias_ic's). Fails when
# ngspice fails, a value is missing or a code has not settled.
proc mismatch::law {header netlist dir args} {
    set seeds {}
    for {set s 1} {$s <= 30} {incr s} { lappend seeds $s }
    set o [dict create -seeds $seeds -sigma 0.015 -vcp 0.35 -bias_op {}]
    foreach {key value} $args {
        if {![dict exists $o $key]} { return -code error "mismatch::law: unknown option $key" }
        dict set o $key $value
    }
    set seeds [dict get $o -seeds]
    set sigma [dict get $o -sigma]
    file mkdir $dir
    deck::spit [file join $dir law.sp] [mismatch::law_deck $header $netlist $seeds $sigma [dict get $o -bias_op]]
    set log [deck::ngspice $dir law.sp]
    if {[string first "mismatch law: analysis done" $log] < 0} { return -code error "mismatch law: the bias deck did not reach its end" }
    set cpu [deck::cpu_seconds law.sp]
    deck::spit [file join $dir law_units.sp] [mismatch::units_deck $header $netlist $seeds $sigma [dict get $o -vcp] [mismatch::law_vbn $log $seeds]]
    set ulog [deck::ngspice $dir law_units.sp]
    if {[string first "mismatch law units: analysis done" $ulog] < 0} { return -code error "mismatch law: the units deck did not reach its end" }
    set cpu [expr {$cpu + [deck::cpu_seconds law_units.sp]}]
    lassign [mismatch::law_settle [mismatch::law_read $ulog $seeds]] laws worst
    set r [mismatch::law_steps $laws]
    dict set r laws $laws
    dict set r settle $worst
    dict set r cpu_s $cpu
    return $r
}
