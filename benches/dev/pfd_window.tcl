#!/usr/bin/env tclsh
# pfd_window: development driver of the pfd cell's reset blanking and of its flops' hold while
# their clock is high, on transistors (the pfd under pfddac, as the charge deck drives it).
#
# The deck: pfddac above its bias (spice/pfddac.sp and the leaf cells of build/xschem), every
# input from an ideal source through 1 kohm with 20 ps edges, icode as the die table's band
# (tt 6, ss 4, ff 7) through 1 kohm, k = 8 (half the units on phi1), cp held at 0.35 V by an
# ideal source, 1 fF on each input (its wire and driver), the flops cleared by an initial
# condition, trap, largest step 5 ps (-tmax; with 10 ps or more the deck stopped on 'Timestep too
# small' at the flops' edges: docs/failures/pfd-window-largest-step.md). phi0 and phi1 are pulses
# one VCO period wide (Tv = 250 ps), phi1 = phi0 + Tv; ref's pulses are as wide as each block
# below sets them (its edges are the ones compared).
#
# -part blank (the reset's blanking). In the cell, rst = NOR(clr, nad): nad falls a chain's
# delay after up and q1 are both set, and rises a chain's delay after up has cleared, so from
# rst's rise until nad rises (the window W) any flop that sets pulls clr low and is reset again.
# Two kinds of block, each a trigger, one probe edge and a recovery comparison:
#   ref block (6.5 ns): ref at B for 1 ns (up set), phi0 and phi1 late at B + 1.3 and 1.55 ns (the
#     reset follows phi1 while ref is low, as in acquisition when phi1 comes after the reference
#     and the next reference edge may fall in the window); the probe is the next ref edge, at
#     rst's rise + delta; then phi0, phi1 and ref at B + 4, 4.25 and 4.6 ns.
#   phi block (6 ns): phi0 and phi1 at B and B + 0.25 ns, ref late at B + 1.5 ns (the reset
#     follows ref, while ref is high); the probe is the next phi0 at rst's rise + delta (and phi1
#     Tv later); then phi0, phi1 and ref at B + 3.6, 3.85 and 4.2 ns.
# A first deck (the calibration: one block of each kind with no probe) gives each kind's rst
# rise, rst fall, nad fall and nad rise, W and the flops' clock-to-output delay; the second deck
# sweeps delta over -20, 20 and 60 ps, W/2, W - 140, 120, 100, 90, 80, 70, 60 and 40 ps and
# W + 40 ps (or the -deltas given, in ps). For each probe it prints the probed flop's output
# (up for ref; q0 and q1 for phi0 and phi1) through vdd/2 after the probe edge: lost (never
# through vdd/2: the flop did not set), glitch (set and reset again: its width), or taken (set
# and still set when the recovery comparison starts: its delay from the probe edge, against the
# clean clock-to-output delay), and dq_fc, the charge into cp (loopdeck::integral) from 20 ps
# before the probe edge to the recovery, against the same interval of the calibration's block. Every block must end with all
# three flops cleared (else the run fails).
#
# -part hold (the flops' leakage hold). Node x of each flop (fux, f0x, f1x) is driven only while
# its clock is low (the weak precharge) or while rst is high; while the clock is high it floats:
# high after the flop has set, until the reset; low after a reset, until the clock falls. The
# pfd cell alone (its pump's switch gates as capacitors) holds each state for -hold ns (100 unless
# given), in two decks of one schedule: P2: phi0 and phi1 rise, ref 1 ns later: the reset clears
# all three flops and all three clocks stay high: fux, f0x and f1x float low; a comparison in
# lock's order clears every flop; P1: phi0 and phi1 high, ref low: q0 and q1 set, f0x and f1x
# float high (no reset: up is low); a reference edge clears what is left set; P3: ref and phi0
# high, phi1 low: up and q0 set, fux and f0x float high (no reset: q1 is low). The hold deck
# runs it as it is; the pull deck with a current source on each floating node, ramped from 0 to
# -pull nA (50 unless given) over each state in which it floats, pulling it towards the rail it
# does not hold: the level of x at which its flop flips (the next stage's trip point), against
# the level to which the leakage drifts x in the hold deck. The ramp is fast against the node's
# capacitance (a few tenths of a fC move x by the rail), so the current at the flip measures
# that charge, not a leakage.
# Printed for each floating node and state: its level 0.1 ns after it started to float, at 1,
# 10, 100 ns and at the end, whether its flop's output flipped (and when, with x just before),
# and under the pull the level of x just before its flop flipped.
#
# Usage (in the project's root, after `make netlist spiceinit`):
#   tclsh benches/dev/pfd_window.tcl CORNER DIR ?-part blank|hold? ?-temp T? ?-deltas LIST?
#       ?-hold NS? ?-pull NA? ?-tmax PS?
# (-temp: the corner's temperature replaced, as the ring rows' -40 and 125 C; DIR defaults to
# nothing: it is required.) Exits non-zero when a deck fails or a measurement is missing.

namespace eval pfdwin {}

# The first crossing of LEVEL in direction EDGE (rise or fall) after time A and before B, or "".
proc pfdwin::first_cross {times values level edge a b} {
    foreach t [measure::crossings $times $values $level $edge] {
        if {$t > $a && $t < $b} { return $t }
        if {$t >= $b} { break }
    }
    return ""
}

# What a flop's output Q (times, values) did after a probe edge at TP, up to TREC: a dict with
# outcome lost (never through LEVEL rising), glitch (rose and fell again: rise, fall, width) or
# taken (rose and still above LEVEL at TREC: rise, delay from TP), and peak, Q's highest value.
proc pfdwin::outcome {times values level tp trec} {
    set peak -1e9
    foreach t $times v $values {
        if {$t < $tp} { continue }
        if {$t > $trec} { break }
        if {$v > $peak} { set peak $v }
    }
    if {$peak == -1e9} { return -code error "pfdwin::outcome: no sample between $tp and $trec" }
    set r [pfdwin::first_cross $times $values $level rise $tp $trec]
    if {$r eq ""} { return [dict create outcome lost peak $peak] }
    set f [pfdwin::first_cross $times $values $level fall $r $trec]
    if {$f eq ""} { return [dict create outcome taken peak $peak rise $r delay [expr {$r - $tp}]] }
    return [dict create outcome glitch peak $peak rise $r fall $f width [expr {$f - $r}]]
}

# The hold of a floating node X (times, values) from T0 to T1 and of its flop's output Q: X at
# T0 + 0.1 ns, 1, 10 and 100 ns after T0 (those within the phase) and at T1, and the first time
# Q crossed LEVEL against its state at T0 (flip, "" if it kept it).
proc pfdwin::hold {times xs qs level t0 t1} {
    set at {}
    foreach d {0.1e-9 1e-9 10e-9 100e-9} {
        if {$t0 + $d < $t1 - 1e-12} { lappend at $d [deck::sample_at $times $xs [expr {$t0 + $d}]] }
    }
    lappend at [expr {$t1 - $t0}] [deck::sample_at $times $xs $t1]
    set q0 [deck::sample_at $times $qs $t0]
    set flip [pfdwin::first_cross $times $qs $level [expr {$q0 > $level ? "fall" : "rise"}] $t0 $t1]
    return [dict create levels $at q_set [expr {$q0 > $level}] flip $flip]
}

# PWL points of pulses, as charge::pulses gives them but each with its own width: each {start
# width} rises over TEDGE from 0 to vdd and falls after width. The source is charge::pwl's.
proc pfdwin::pulses {list tedge} {
    set pts {0 0}
    set last 0
    foreach p [lsort -real -index 0 $list] {
        lassign $p t w
        if {$t <= $last || $w <= $tedge} { return -code error "pfdwin::pulses: the pulse at $t s overlaps the one before or is too short" }
        set last [expr {$t + $w + $tedge}]
        lappend pts [format %.5e $t] 0 [format %.5e [expr {$t + $tedge}]] vdd \
            [format %.5e [expr {$t + $w}]] vdd [format %.5e [expr {$t + $w + $tedge}]] 0
    }
    return $pts
}

# The deck's text: the header, the cells, the stimulus (dict of input -> pulse list), the extra
# lines, the transient to TSTOP with largest step TMAX, and the waveforms written to wave.dat.
# ALONE 1: the pfd cell alone (the hold, where the pump plays no part) inside a wrapper that keeps
# the node names of pfddac (xp.up, xp.xpfd.*), with capacitors in place of the units' and the up
# source's switch gates on dn0, dn1 and upb, and no bias (vbd loads nothing in the cell).
proc pfdwin::deck {header cells stim icode extra tstop tmax tedge {alone 0}} {
    set lines [list "* pfd_window" [string trimright $header]]
    foreach c [expr {$alone ? {pfd} : {pfd dac_unit up_src bias}}] { lappend lines ".include [file join $cells $c.spice]" }
    lappend lines "vdd vdd 0 {vdd}" "vss vss 0 0"
    foreach n {ref phi0 phi1} {
        lappend lines [charge::pwl $n $n [pfdwin::pulses [dict get $stim $n] $tedge]]
        # the input's wire and driver (with the gates alone the node's time constant is that of
        # 1 kohm and a few gate fins, which trap cannot step)
        lappend lines "cin$n $n 0 1f"
    }
    if {$alone} {
        lappend lines ".subckt pfdalone ref phi0 phi1 vbd bb vdd vss" "Xpfd ref phi0 phi1 vbd up upb dn0 dn1 bb vdd vss pfd" \
            "cdn0 dn0 vss 3f" "cdn1 dn1 vss 3f" "cupb upb vss 4f" ".ends" \
            "Xp ref phi0 phi1 vdd bb vdd vss pfdalone" "vcp cp 0 0.35" "rcp cp 0 1meg" "cbb bb 0 0.5f"
    } else {
        lappend lines ".include [file join $::root spice pfddac.sp]"
        for {set i 0} {$i < 16} {incr i} { lappend lines "vk$i k$i 0 [expr {$i < 8 ? {{vdd}} : 0}]" }
        for {set b 0} {$b < 4} {incr b} { lappend lines "vic$b icode${b}_s 0 [expr {($icode >> $b) & 1 ? {{vdd}} : 0}]" "ric$b icode${b}_s icode$b 1k" }
        set kp {}; for {set i 0} {$i < 16} {incr i} { lappend kp k$i }
        lappend lines "Xbias icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss bias" \
            "Xp ref phi0 phi1 [join $kp] vbn vbp vbd cp bb vdd vss pfddac" "vcp cp 0 0.35" "cbb bb 0 0.5f"
    }
    lappend lines {*}$extra
    lappend lines ".ic v(xp.up)=0 v(xp.xpfd.upn)={vdd} v(xp.xpfd.q0)=0 v(xp.xpfd.q0b)={vdd} v(xp.xpfd.q1)=0 v(xp.xpfd.q1b)={vdd}"
    set vecs {v(ref) v(phi0) v(phi1) v(xp.up) v(xp.xpfd.q0) v(xp.xpfd.q1) v(xp.xpfd.rst) v(xp.xpfd.nad) v(xp.xpfd.fux) v(xp.xpfd.f0x) v(xp.xpfd.f1x) i(vcp)}
    lappend lines ".option method=trap" ".tran 1p [format %.5e $tstop] 0 $tmax" ".control" "set wr_singlescale" "set wr_vecnames" \
        "run" "wrdata wave.dat [join $vecs { }]" "echo pfd_window: analysis done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The blocks of the blank part: for each {kind delta} (delta "" for none, else seconds after the
# kind's rst rise, taken from RST: dict kind -> rst rise after the block's start), the pulses.
proc pfdwin::schedule {blocks rst t0 tv} {
    set stim [dict create ref {} phi0 {} phi1 {}]
    # a settling comparison in lock's order
    dict lappend stim phi0 [list [expr {$t0 - 2.1e-9}] $tv]
    dict lappend stim phi1 [list [expr {$t0 - 1.85e-9}] $tv]
    dict lappend stim ref [list [expr {$t0 - 1.5e-9}] 1e-9]
    set b $t0
    set info {}
    foreach blk $blocks {
        lassign $blk kind delta
        if {$kind eq "ref"} {
            dict lappend stim ref [list $b 1e-9]
            dict lappend stim phi0 [list [expr {$b + 1.3e-9}] $tv]
            dict lappend stim phi1 [list [expr {$b + 1.3e-9 + $tv}] $tv]
            set tp ""
            if {$delta ne ""} { set tp [expr {$b + [dict get $rst ref] + $delta}]; dict lappend stim ref [list $tp 1e-9] }
            set rec [expr {$b + 4e-9}]
            dict lappend stim phi0 [list $rec $tv]
            dict lappend stim phi1 [list [expr {$rec + $tv}] $tv]
            dict lappend stim ref [list [expr {$b + 4.6e-9}] 1e-9]
            set len 6.5e-9
        } elseif {$kind eq "phi"} {
            dict lappend stim phi0 [list $b $tv]
            dict lappend stim phi1 [list [expr {$b + $tv}] $tv]
            dict lappend stim ref [list [expr {$b + 1.5e-9}] 1.5e-9]
            set tp ""
            if {$delta ne ""} {
                set tp [expr {$b + [dict get $rst phi] + $delta}]
                dict lappend stim phi0 [list $tp $tv]
                dict lappend stim phi1 [list [expr {$tp + $tv}] $tv]
            }
            set rec [expr {$b + 3.6e-9}]
            dict lappend stim phi0 [list $rec $tv]
            dict lappend stim phi1 [list [expr {$rec + $tv}] $tv]
            dict lappend stim ref [list [expr {$b + 4.2e-9}] 1.2e-9]
            set len 6e-9
        } else {
            return -code error "pfdwin::schedule: no block kind '$kind'"
        }
        lappend info [dict create kind $kind delta $delta start $b probe $tp rec $rec end [expr {$b + $len}]]
        set b [expr {$b + $len}]
    }
    return [list $stim $info $b]
}

proc pfdwin::fail {msg} { puts stderr "pfd_window: $msg"; exit 1 }

proc pfdwin::col {wave name} {
    if {![dict exists $wave $name]} { pfdwin::fail "the waveforms have no $name" }
    return [dict get $wave $name]
}

# One deck run in DIR: writes NAME.sp, runs it, returns the waveforms.
proc pfdwin::run {dir name text} {
    set d [file join $dir $name]
    file mkdir $d
    deck::spit [file join $d $name.sp] $text
    set log [deck::ngspice $d $name.sp]
    if {[string first "pfd_window: analysis done" $log] < 0} { pfdwin::fail "the deck $name did not reach its end" }
    set ::pfdwin::cpu [expr {$::pfdwin::cpu + [deck::cpu_seconds $name.sp]}]
    return [measure::read_wrdata [file join $d wave.dat]]
}

# Checks that every flop is cleared at the end of each block; fails otherwise.
proc pfdwin::all_clear {wave info vdd} {
    set ts [pfdwin::col $wave time]
    foreach blk $info {
        set t [expr {[dict get $blk end] - 0.1e-9}]
        foreach q {v(xp.up) v(xp.xpfd.q0) v(xp.xpfd.q1)} {
            if {[deck::sample_at $ts [pfdwin::col $wave $q] $t] > $vdd / 2} {
                pfdwin::fail "$q still set at the end of the [dict get $blk kind] block with delta [dict get $blk delta] ([format %.3f [expr {$t * 1e9}]] ns)"
            }
        }
    }
}

# The reset's edges after a block's start S (its trigger): rst rise and fall, nad fall and rise.
proc pfdwin::reset_edges {wave s e vdd} {
    set ts [pfdwin::col $wave time]
    set rst [pfdwin::col $wave v(xp.xpfd.rst)]
    set nad [pfdwin::col $wave v(xp.xpfd.nad)]
    set r [pfdwin::first_cross $ts $rst [expr {$vdd / 2}] rise $s $e]
    if {$r eq ""} { pfdwin::fail "no reset after [format %.3f [expr {$s * 1e9}]] ns" }
    set f [pfdwin::first_cross $ts $rst [expr {$vdd / 2}] fall $r $e]
    set nf [pfdwin::first_cross $ts $nad [expr {$vdd / 2}] fall $s $e]
    if {$f eq "" || $nf eq ""} { pfdwin::fail "the reset after [format %.3f [expr {$s * 1e9}]] ns has no end or no fall of nad" }
    set nr [pfdwin::first_cross $ts $nad [expr {$vdd / 2}] rise $nf $e]
    if {$nr eq ""} { pfdwin::fail "nad does not rise after [format %.3f [expr {$nf * 1e9}]] ns" }
    return [dict create rst_rise $r rst_fall $f nad_fall $nf nad_rise $nr]
}

proc pfdwin::ps {t} { return [format %.1f [expr {$t * 1e12}]] }

proc pfdwin::blank {dir header cells icode vdd deltas} {
    set tv 250e-12
    set t0 3e-9
    # the calibration: one block of each kind, no probe
    lassign [pfdwin::schedule {{ref ""} {phi ""}} {} $t0 $tv] stim info tstop
    set wave [pfdwin::run $dir cal [pfdwin::deck $header $cells $stim $icode {} $tstop $::pfdwin::tmax 20e-12]]
    pfdwin::all_clear $wave $info $vdd
    set ts [pfdwin::col $wave time]
    set rst {}; set win {}; set base {}
    foreach blk $info {
        set k [dict get $blk kind]
        set s [expr {[dict get $blk start] + ($k eq "ref" ? 1.3e-9 : 1.5e-9)}]
        set e [dict get $blk rec]
        set ed [pfdwin::reset_edges $wave $s $e $vdd]
        dict set rst $k [expr {[dict get $ed rst_rise] - [dict get $blk start]}]
        dict set win $k [expr {[dict get $ed nad_rise] - [dict get $ed rst_rise]}]
        dict set base $k [dict create wave $wave start [dict get $blk start]]
        puts "window_$k: rst [pfdwin::ps [expr {[dict get $ed rst_fall] - [dict get $ed rst_rise]}]] ps wide; nad low [pfdwin::ps [expr {[dict get $ed nad_rise] - [dict get $ed nad_fall]}]] ps (fall [pfdwin::ps [expr {[dict get $ed nad_fall] - [dict get $ed rst_rise]}]] ps from rst's rise); W = nad rise - rst rise [pfdwin::ps [dict get $win $k]] ps"
    }
    # the clean clock-to-output delays (the ref block's ref at its start; the phi block's phi0 and phi1)
    set half [expr {$vdd / 2}]
    set c2q {}
    foreach {k in q off} {ref v(ref) v(xp.up) 0 phi v(phi0) v(xp.xpfd.q0) 0 phi v(phi1) v(xp.xpfd.q1) 250e-12} {
        set blk [lindex $info [expr {$k eq "ref" ? 0 : 1}]]
        set s [expr {[dict get $blk start] + $off - 50e-12}]
        set ti [pfdwin::first_cross $ts [pfdwin::col $wave $in] $half rise $s [expr {$s + 1e-9}]]
        set tq [pfdwin::first_cross $ts [pfdwin::col $wave $q] $half rise $s [expr {$s + 1e-9}]]
        if {$ti eq "" || $tq eq ""} { pfdwin::fail "no clean edge of $in and $q at [format %.3f [expr {$s * 1e9}]] ns" }
        dict set c2q $q [expr {$tq - $ti}]
    }
    puts "clock_to_q_ps: up [pfdwin::ps [dict get $c2q v(xp.up)]], q0 [pfdwin::ps [dict get $c2q v(xp.xpfd.q0)]], q1 [pfdwin::ps [dict get $c2q v(xp.xpfd.q1)]]"
    # the sweep
    set blocks {}
    foreach k {ref phi} {
        set w [dict get $win $k]
        set ds [expr {$deltas ne "" ? [lmap d $deltas {expr {$d * 1e-12}}] : [concat {-20e-12 20e-12 60e-12} [expr {$w / 2}] \
            [lmap d {140 120 100 90 80 70 60 40} {expr {$w - $d * 1e-12}}] [expr {$w + 40e-12}]]}]
        foreach d $ds { lappend blocks [list $k $d] }
    }
    lassign [pfdwin::schedule $blocks $rst $t0 $tv] stim info tstop
    set wave [pfdwin::run $dir sweep [pfdwin::deck $header $cells $stim $icode {} $tstop $::pfdwin::tmax 20e-12]]
    pfdwin::all_clear $wave $info $vdd
    set ts [pfdwin::col $wave time]
    set icp [pfdwin::col $wave i(vcp)]
    set cts [pfdwin::col [dict get $base ref wave] time]
    set cicp [pfdwin::col [dict get $base ref wave] i(vcp)]
    puts [format "# %-4s %8s %8s %8s  %s" kind delta_ps d/W dq_fc "flop: outcome (times in ps from the probe edge through vdd/2)"]
    foreach blk $info {
        set k [dict get $blk kind]
        set tp0 [dict get $blk probe]
        set rec [dict get $blk rec]
        set in [expr {$k eq "ref" ? "v(ref)" : "v(phi0)"}]
        set tp [pfdwin::first_cross $ts [pfdwin::col $wave $in] $half rise [expr {$tp0 - 10e-12}] [expr {$tp0 + 200e-12}]]
        if {$tp eq ""} { pfdwin::fail "no probe edge of $in near [format %.3f [expr {$tp0 * 1e9}]] ns" }
        set parts {}
        foreach {q off} [expr {$k eq "ref" ? {v(xp.up) 0} : {v(xp.xpfd.q0) 0 v(xp.xpfd.q1) 250e-12}}] {
            set tpq [expr {$tp + $off}]
            set o [pfdwin::outcome $ts [pfdwin::col $wave $q] $half $tpq [expr {$rec - 10e-12}]]
            set name [string map {v(xp. "" xpfd. "" ) ""} $q]
            switch [dict get $o outcome] {
                lost { lappend parts "$name lost (peak [format %.3f [dict get $o peak]] V)" }
                glitch { lappend parts "$name glitch [pfdwin::ps [expr {[dict get $o rise] - $tpq}]] to [pfdwin::ps [expr {[dict get $o fall] - $tpq}]] ([pfdwin::ps [dict get $o width]] wide)" }
                taken { lappend parts "$name taken at +[pfdwin::ps [dict get $o delay]] (clean [pfdwin::ps [dict get $c2q $q]])" }
            }
        }
        # the charge into cp from 20 ps before the probe edge to the recovery, against the same
        # interval of the calibration's block of this kind
        set a [expr {$tp - 20e-12}]
        set q [loopdeck::integral $ts $icp $a $rec]
        set cs [dict get $base $k start]
        set qb [loopdeck::integral $cts $cicp [expr {$a - [dict get $blk start] + $cs}] [expr {$rec - [dict get $blk start] + $cs}]]
        set d [dict get $blk delta]
        puts [format "  %-4s %8s %8.3f %8.3f  %s" $k [pfdwin::ps $d] [expr {$d / [dict get $win $k]}] [expr {($q - $qb) * 1e15}] [join $parts {; }]]
    }
}

proc pfdwin::hold_part {dir header cells icode vdd th pull} {
    set tv 250e-12
    set t0 1e-9
    set half [expr {$vdd / 2}]
    # P2 first (phi0 and phi1 at t0, ref 1 ns later: the reset, then all three clocks high), then
    # a lock-order comparison that clears every flop, then P1 (phi0 and phi1 high, ref low), a
    # reference edge that clears what P1 left set, then P3 (ref and phi0 high, phi1 low). Each
    # state's floating nodes are read (and pulled) from its start to th later.
    set stim [dict create ref {} phi0 {} phi1 {}]
    dict lappend stim phi0 [list $t0 [expr {$th + 3e-9}]]
    dict lappend stim phi1 [list $t0 [expr {$th + 3e-9}]]
    dict lappend stim ref [list [expr {$t0 + 1e-9}] [expr {$th + 2e-9}]]
    set c [expr {$t0 + $th + 4e-9}]
    dict lappend stim phi0 [list $c 2e-9]
    dict lappend stim phi1 [list [expr {$c + $tv}] [expr {2e-9 - $tv}]]
    dict lappend stim ref [list [expr {$c + 0.6e-9}] 1.4e-9]
    set d [expr {$c + 3e-9}]
    dict lappend stim phi0 [list $d [expr {$th + 0.5e-9}]]
    dict lappend stim phi1 [list $d [expr {$th + 0.5e-9}]]
    # q1 may still be set (when it held, or its pull did not flip it): ref clears it with the others
    dict lappend stim ref [list [expr {$d + $th + 0.2e-9}] 1.5e-9]
    set e [expr {$d + $th + 3e-9}]
    dict lappend stim ref [list $e [expr {$th + 0.5e-9}]]
    dict lappend stim phi0 [list $e [expr {$th + 0.5e-9}]]
    set ph [list [list P2 [expr {$t0 + 2.5e-9}] [expr {$t0 + 2.5e-9 + $th}] {fux up f0x q0 f1x q1}] \
        [list P1 [expr {$d + 0.3e-9}] [expr {$d + 0.3e-9 + $th}] {f0x q0 f1x q1}] \
        [list P3 [expr {$e + 0.3e-9}] [expr {$e + 0.3e-9 + $th}] {fux up f0x q0}]]
    set tstop [expr {$e + $th + 1e-9}]
    # the hold deck: no pull
    set wave [pfdwin::run $dir hold [pfdwin::deck $header $cells $stim $icode {} $tstop $::pfdwin::tmax 20e-12 1]]
    pfdwin::hold_report $wave $ph $half "" 0
    # the pull deck: a current source on each floating node, ramped from 0 to PULL over each state
    # in which it floats, towards the rail it does not hold (a positive current of a source from x
    # to 0 pulls x down)
    set extra {}
    foreach n {fux f0x f1x} {
        set pts {0 0}
        foreach p $ph {
            lassign $p name a z nodes
            if {[lsearch -exact $nodes $n] < 0} { continue }
            set s [expr {$name eq "P2" ? -1 : 1}]
            lappend pts [format %.5e $a] 0 [format %.5e $z] [expr {$s * $pull * 1e-9}] [format %.5e [expr {$z + 0.05e-9}]] 0
        }
        lappend extra "ipull_$n xp.xpfd.$n 0 pwl([join $pts { }])"
    }
    set wave [pfdwin::run $dir pull [pfdwin::deck $header $cells $stim $icode $extra $tstop $::pfdwin::tmax 20e-12 1]]
    pfdwin::hold_report $wave $ph $half $pull 1
}

# The hold or pull deck's lines: for each phase {name a z nodes}, each {x q} of nodes.
proc pfdwin::hold_report {wave ph half pull pulled} {
    set ts [pfdwin::col $wave time]
    foreach p $ph {
        lassign $p name a e nodes
        foreach {x q} $nodes {
            set xs [pfdwin::col $wave v(xp.xpfd.$x)]
            set qs [pfdwin::col $wave [expr {$q eq "up" ? "v(xp.up)" : "v(xp.xpfd.$q)"}]]
            set h [pfdwin::hold $ts $xs $qs $half $a $e]
            set st [expr {[dict get $h q_set] ? "set" : "clear"}]
            set f [dict get $h flip]
            if {!$pulled} {
                set lv {}
                foreach {d v} [dict get $h levels] { lappend lv "[format %g [expr {$d * 1e9}]] ns [format %.4f $v]" }
                set said [expr {$f eq "" ? "kept for [format %g [expr {($e - $a) * 1e9}]] ns" : "FLIPPED [format %.3f [expr {($f - $a) * 1e9}]] ns after ($x [format %.4f [deck::sample_at $ts $xs [expr {$f - 0.2e-9}]]] V 0.2 ns before)"}]
                puts "hold $name $x ($q $st, clock high): $x at [join $lv {, }] V; $q $said"
            } elseif {$f eq ""} {
                puts "pull $name $x ($q $st): $q kept up to [format %.2f $pull] nA; $x at the end [format %.4f [deck::sample_at $ts $xs $e]] V"
            } else {
                # the ramp's current and the charge it has delivered by the flip (the node's
                # capacitance takes most of it: the ramp is not slow against C x dV/dt)
                set i [expr {$pull * ($f - $a) / ($e - $a)}]
                puts "pull $name $x ($q $st): $q flipped with $x at [format %.4f [deck::sample_at $ts $xs [expr {$f - 0.2e-9}]]] V 0.2 ns before, [format %.3f [expr {($f - $a) * 1e9}]] ns into the ramp (its current [format %.3f $i] nA, its charge [format %.3f [expr {0.5 * $i * ($f - $a) * 1e6}]] fC)"
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [pwd]
    foreach f {scripts/corners.tcl benches/lib/deck.tcl benches/lib/measure.tcl benches/lib/pump_window.tcl benches/lib/loopdeck.tcl benches/model/charge.tcl} {
        if {![file isfile [file join $root $f]]} { pfdwin::fail "no $f under $root: run in the project's root" }
        source [file join $root $f]
    }
    if {[llength $argv] < 2 || [llength $argv] % 2} { pfdwin::fail "usage: tclsh benches/dev/pfd_window.tcl CORNER DIR ?-part blank|hold? ?-temp T? ?-deltas LIST? ?-hold NS? ?-pull NA?" }
    lassign $argv corner dir
    if {[catch {corner $corner} c]} { pfdwin::fail $c }
    set o [dict create -part blank -temp [dict get $c temp] -deltas "" -hold 100 -pull 50 -tmax 5]
    foreach {k v} [lrange $argv 2 end] {
        if {![dict exists $o $k]} { pfdwin::fail "unknown option $k" }
        dict set o $k $v
    }
    if {[dict get $o -part] ni {blank hold}} { pfdwin::fail "-part is blank or hold" }
    foreach k {-temp -hold -pull -tmax} { if {![string is double -strict [dict get $o $k]]} { pfdwin::fail "$k takes a number" } }
    foreach d [dict get $o -deltas] { if {![string is double -strict $d]} { pfdwin::fail "-deltas takes numbers (ps)" } }
    if {![info exists env(SPICE_USERINIT_DIR)]} { set env(SPICE_USERINIT_DIR) [file join $root build spice] }
    set cells [file join $root build xschem]
    foreach cell {pfd dac_unit up_src bias} { if {![file isfile [file join $cells $cell.spice]]} { pfdwin::fail "no $cell.spice in $cells: make netlist" } }
    set dir [file normalize $dir]
    file mkdir $dir
    set header [corner_header $corner temp [dict get $o -temp]]
    set vdd [dict get $c vdd]
    set icode [dict get {tt 6 ss 4 ff 7} $corner]
    set ::pfdwin::cpu 0.0
    set ::pfdwin::tmax [dict get $o -tmax]p
    set t_wall [clock milliseconds]
    puts "# pfd_window [dict get $o -part] at $corner, [dict get $o -temp] C, vdd $vdd, icode $icode, k 8, cp 0.35 V, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
    if {[dict get $o -part] eq "blank"} {
        pfdwin::blank $dir $header $cells $icode $vdd [dict get $o -deltas]
    } else {
        pfdwin::hold_part $dir $header $cells $icode $vdd [expr {[dict get $o -hold] * 1e-9}] [dict get $o -pull]
    }
    puts "cpu_s [format %.1f $::pfdwin::cpu]; wall_s [format %.1f [expr {([clock milliseconds] - $t_wall) / 1000.0}]]"
}
