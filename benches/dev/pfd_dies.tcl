#!/usr/bin/env tclsh
# pfd_dies: development driver of the model bench's die table (benches/model/die.tcl) at one
# corner, for the pfd's reset delay and bb's replica.
#
# What it runs, in order, as the model bench's step mode does (benches/model.tcl 5 and 5b) but
# without the window search, the ring and the charge deck:
#   1. the header as signoff writes $SIGNOFF_HEADER (scripts/corners.tcl corner_header with
#      signoff's options line, .option seed=1 method=trap) and the cells as one netlist in
#      signoff/deltatile.toml's order (as $SIGNOFF_NETLIST), both into DIR;
#   2. mid-window (benches/lib/pump_window.tcl, unless -vcp is given), the bias's operating point
#      of the nominal die (charge::bias_ic) and the mismatch deck (mismatch::run: the seeds' unit
#      and up source currents and their bias operating points);
#   3. die::run over the nominal die and the seeds, JOBS decks at once, then die::merge.
# With -pfd_only 1 the pump's draws (the bias, the sixteen units and the up source: the first
# draws of a seed, benches/model/die.tcl's order) are set to zero, so only the pfd's instances
# carry their delvtrand; every seed then takes the nominal bias's operating point and the
# nominal's currents (its L0 moves with the pfd alone), and the mismatch deck is not run.
# The icode defaults to the die table's (channel 16+1/64's band: tt 6, ss 4, ff 7).
# -op sets the first try's operating point method (die.tcl's variable op: src, gmin or uic; the
# seeds start with the nominal's): at tt the nominal die's transient from source stepping's point
# stopped at 2 ps on 'Timestep too small' (an icode source's branch) with the cell of commit
# f723b99 and with the meshes, and die.tcl then goes to uic; -op gmin runs it (2026-12-21). A
# first try of uic gets only the schedule's own settling comparisons (not uic's).
# The stops at tt with the pfd alone drawn (seeds 9 and 29 'Timestep too small' at an icode
# source's branch, seeds 19 and 22 crawling near 16.5 ns; the run of 2026-12-21 10:50 UTC), taken
# apart on that run's decks (scratch copies, one deck at a time, 12:06 to 12:59 UTC):
#  - not the MOS gate loads: with the 26 loads as 2 fF capacitors seed 9 stops at 1.03 ps (vic2's
#    branch) and seed 19 at 2.168 ns (vic3's), as with the loads (0.73 ps, vic3). The singular
#    matrix at a load's internal drain node comes in the operating point's gmin stepping only (the
#    kit's rgeomod = 0 with rshs = rshd = 0 puts 1 mohm between the drain and its internal node; the
#    load's channel sits at Vds = 0 and carries no current); pmos loads on alternate stages and
#    pmos loads on every stage report it too, 2 fF capacitors do not.
#  - seed 19's crawl: the step falls from 5 ps to 1.2 fs at 16.525 ns in a quiet interval (no node
#    switching) and then takes 4571 points within 8 fs; there the branch currents of vic3 and vic2
#    (the icode sources straight on the bias's gates, some 1.6 pA of gate current at tt) vary by
#    0.34 and 0.25 pA from point to point (0.15 and 0.04 pA before), against ngspice's abstol of
#    1 pA. With each icode bit through 1 kohm from its source (as the charge deck drives them) the
#    same deck ran past that point to 17.5 ns in 4242 points, and seed 9 ran to its end (Tup 432.7
#    ps, 513 s of one core), but seed 9 still crawled at 0 to 1 ns, 2.166 ns and 16 ns with the
#    icode branches quiet (under 0.05 pA): that cause not found.
# The nominal die's deck also measures the reset pulse at every comparison: rst's width through
# vdd/2 and the time from rst's rise to q0, q1 and up falling through vdd/2, printed as a 'reset'
# line (the width, the margin of rst's fall after the last flop's, each comparison's three lags).
#
# Printed: one line a die (seed, L0, Tup, DP, DP - L0, DP - Tup x L0nom/Tupnom with the nominal
# die's L0/Tup, the replica's delay, comparisons, processor time, the bisection's mode and the
# operating point's method) and the spread (sigma, min, max, mean) of Tup, DP, DP - L0,
# DP - Tup x L0nom/Tupnom and L0 over the measured seeds; failed dies with their cause; the table
# as DIR/pfd_dies.csv (die::csv).
#
# Usage (in the project's root, after `make netlist spiceinit`):
#   tclsh benches/dev/pfd_dies.tcl CORNER DIR ?-pfd_only 0|1? ?-seeds "1 .. 30"? ?-jobs 3?
#       ?-icode I? ?-vcp V? ?-op src|gmin|uic? ?-cells DIR? ?-icode_r R?
# (-seeds "" runs the nominal die alone; -jobs at most 3; -cells: the folder of the leaf cells'
# netlists, build/xschem unless given; -icode_r: each icode bit through R ohm from its source, 0
# (none, the die table's deck) unless given.)
set root [pwd]
foreach f {scripts/corners.tcl benches/lib/deck.tcl benches/lib/measure.tcl benches/lib/pump_window.tcl benches/model/charge.tcl benches/model/mismatch.tcl benches/model/die.tcl} {
    if {![file isfile [file join $root $f]]} { puts stderr "pfd_dies: no $f under $root: run in the project's root"; exit 1 }
    source [file join $root $f]
}
proc fail {msg} { puts stderr "pfd_dies: $msg"; exit 1 }
if {[llength $argv] < 2 || [llength $argv] % 2} { fail "usage: tclsh benches/dev/pfd_dies.tcl CORNER DIR ?-pfd_only 0|1? ?-seeds LIST? ?-jobs N? ?-icode I? ?-vcp V? ?-op M? ?-cells DIR?" }
lassign $argv corner dir
if {[catch {corner $corner} c]} { fail $c }
set seeds {}
for {set s 1} {$s <= 30} {incr s} { lappend seeds $s }
set o [dict create -pfd_only 0 -seeds $seeds -jobs 3 -icode [dict get {tt 6 ss 4 ff 7} $corner] -vcp "" -cells [file join $root build xschem] -op src -icode_r 0]
foreach {k v} [lrange $argv 2 end] {
    if {![dict exists $o $k]} { fail "unknown option $k" }
    dict set o $k $v
}
# the operating point's method of the first try (die::op: src, gmin or uic)
set die::op [dict get $o -op]
set icode_r [dict get $o -icode_r]
if {[dict get $o -jobs] > 3} { fail "at most 3 decks at once" }
if {![info exists env(SPICE_USERINIT_DIR)]} { set env(SPICE_USERINIT_DIR) [file join $root build spice] }
set dir [file normalize $dir]
file mkdir $dir
set t_wall [clock milliseconds]

set header [file join $dir header.sp]
# as signoff writes it: the models, its options line (seed 1, the [spice] options of
# signoff/deltatile.toml), temperature, vdd and the corner's parameters
set hl [split [string trimright [corner_header $corner]] \n]
deck::spit $header "* $corner\n[join [linsert $hl 1 {.option seed=1 method=trap}] \n]\n"
# the cells in signoff/deltatile.toml's order, one text (as signoff's cells.spice)
set netlist [file join $dir netlist.spice]
set parts [list "* The cells of bench step"]
foreach cell {vco_stage vco_bias band_bank outbuf div23 mmd_last mmd_negff retime_ff pfd dac_unit up_src bias lpf drv drvi} {
    lappend parts [deck::slurp [file join [file normalize [dict get $o -cells]] $cell.spice]]
}
set text [join $parts \n]
deck::spit $netlist $text

set icode [dict get $o -icode]
if {[dict get $o -vcp] eq ""} {
    set w [pump_window_detail $header $netlist $root [file join $dir window]]
    dict set o -vcp [format %.4f [dict get $w vc_mid]]
}
set vcp [dict get $o -vcp]
set cpu 0.0
file mkdir [file join $dir mismatch]
set bop [charge::bias_ic $header $netlist [file join $dir mismatch] $icode]
set cpu [expr {$cpu + [deck::cpu_seconds charge_bias.sp]}]
if {![dict get $o -pfd_only]} {
    set mm [mismatch::run $header $netlist [file join $dir mismatch] -icode $icode -vcp $vcp -bias_op $bop]
    set cpu [expr {$cpu + [dict get $mm cpu_s]}]
    set bops [dict get $mm bias_op]
    set currents [dict get $mm currents]
} else {
    set bops [dict create]
    set currents [dict create]
}
dict set bops 0 $bop

set npump 0
foreach cell {bias up_src} { incr npump [mismatch::count_devices [mismatch::subckt $text $cell]] }
incr npump [expr {16 * [mismatch::count_devices [mismatch::subckt $text dac_unit]]}]
set npfd [mismatch::count_devices [mismatch::subckt $text pfd]]
puts "# pfd_dies at $corner: icode $icode, cp $vcp V, [die::devices $netlist] transistors a die (pump $npump, pfd $npfd), pfd_only [dict get $o -pfd_only], seeds [dict get $o -seeds], [dict get $o -jobs] deck(s) at once, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"

if {[dict get $o -pfd_only]} {
    # the pump's draws zero: the nominal bias and currents for every seed
    rename die::draws die::draws_all
    proc die::draws {seed n sigma} {
        set d [die::draws_all $seed $n $sigma]
        return [concat [lrepeat $::npump 0.0] [lrange $d $::npump end]]
    }
    foreach s [dict get $o -seeds] {
        dict set bops $s $bop
        dict set currents $s [dict create units [lrepeat 16 1.0] up 16.0]
    }
}

# the nominal die's deck also measures, at each comparison, the reset pulse (rst through vdd/2,
# rising and falling) and the fall of q0, q1 and up through vdd/2 after it
rename die::deck die::deck_plain
proc die::deck {header netlist seed draws icode vcp bias_ic comps opts} {
    set text [die::deck_plain $header $netlist $seed $draws $icode $vcp $bias_ic $comps $opts]
    # -icode_r R: each icode bit through R ohm from its source
    if {$::icode_r > 0} {
        foreach b {0 1 2 3} {
            set text [regsub -line "^vic$b icode$b 0 (.*)\$" $text "vic$b icode${b}_s 0 \\1\nric$b icode${b}_s icode$b $::icode_r"]
        }
    }
    if {$seed != 0} { return $text }
    set m ""
    for {set n 0} {$n < [llength $comps]} {incr n} {
        set td [format %.6e [expr {$::die::t0 + $n * $::die::tper - 0.3e-9}]]
        append m ".meas tran rsr$n when v(xp.xpfd.rst)='vdd/2' rise=1 td=$td\n.meas tran rsf$n when v(xp.xpfd.rst)='vdd/2' fall=1 td=$td\n"
        foreach f {q0 q1 up} {
            set node [expr {$f eq "up" ? "xp.up" : "xp.xpfd.$f"}]
            append m ".meas tran ${f}f$n when v($node)='vdd/2' fall=1 td=$td\n"
        }
    }
    set i [string first ".option method=" $text]
    set text "[string range $text 0 [expr {$i - 1}]]$m[string range $text $i end]"
    return [string map {".save i(vcp)" ".save v(xp.xpfd.rst) i(vcp)"} $text]
}

set drows [die::run $header $netlist [file join $dir die] -seeds [dict get $o -seeds] -icode $icode -vcp $vcp -bias_op $bops -jobs [dict get $o -jobs]]
set cpu [expr {$cpu + $die::cpu}]
# the up source's ratio does not enter the figures printed here (die::merge keeps it for the
# model): 1 for the nominal
lassign [die::merge $drows $currents 1.0] rows failed
deck::spit [file join $dir pfd_dies.csv] [die::csv $rows $failed]
set r0 [lindex $rows 0]
set k0 [expr {[dict get $r0 lock_s] / [dict get $r0 tup_s]}]
puts [format "# %4s %9s %9s %9s %9s %9s %9s %5s %7s %s" seed L0_ps Tup_ps DP_ps DP-L0 DP-kTup tnae_ps comps cpu_s mode]
foreach r $rows {
    set l [expr {[dict get $r lock_s] * 1e12}]; set t [expr {[dict get $r tup_s] * 1e12}]; set p [expr {[dict get $r bb_point_s] * 1e12}]
    puts [format "  %4d %9.2f %9.2f %9.2f %+9.2f %+9.2f %9.2f %5d %7.1f %s %s" [dict get $r seed] $l $t $p [expr {$p - $l}] [expr {$p - $k0 * $t}] [expr {[dict get $r tnae_s] * 1e12}] [dict get $r comparisons] [dict get $r cpu_s] [dict get $r mode] [dict get $r op]]
}
foreach r $failed { puts "# seed [dict get $r seed] failed: [dict get $r failed]" }
proc stats {xs} {
    set n [llength $xs]
    if {$n < 2} { return [list $n 0 [lindex $xs 0] [lindex $xs 0] [lindex $xs 0]] }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set v 0.0
    foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
    return [list $n [expr {sqrt($v / ($n - 1))}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $m]
}
set seedrows [lrange $rows 1 end]
foreach {name expr} {Tup_ps {$t} DP_ps {$p} DP-L0_ps {$p - $l} DP-kTup_ps {$p - $k0 * $t} L0_ps {$l}} {
    set xs {}
    foreach r $seedrows {
        set l [expr {[dict get $r lock_s] * 1e12}]; set t [expr {[dict get $r tup_s] * 1e12}]; set p [expr {[dict get $r bb_point_s] * 1e12}]
        lappend xs [expr $expr]
    }
    if {![llength $xs]} { continue }
    lassign [stats $xs] n sd mn mx m
    puts [format "spread %-10s n %2d  sigma %7.2f  min %9.2f  max %9.2f  mean %9.2f" $name $n $sd $mn $mx $m]
}
puts "nominal L0 [format %.2f [expr {[dict get $r0 lock_s] * 1e12}]] ps, Tup [format %.2f [expr {[dict get $r0 tup_s] * 1e12}]] ps, DP [format %.2f [expr {[dict get $r0 bb_point_s] * 1e12}]] ps (bracket [format %.1f [expr {[dict get $r0 bb_bracket_s] * 1e12}]]), DP - L0 [format %+.2f [expr {[dict get $r0 bb_offset_s] * 1e12}]] ps, replica [format %.2f [expr {[dict get $r0 tnae_s] * 1e12}]] ps; L0/Tup [format %.4f $k0]"
# the reset pulses of the nominal die's decks that ran to their end
foreach lf [lsort [glob -nocomplain [file join $dir die die_s0_*.log]]] {
    set lt [deck::slurp $lf]
    if {[string first "die: analysis done" $lt] < 0 || [regexp {Timestep too small} $lt]} { continue }
    set ws {}; set ms {}; set lags {}
    for {set n 0} {[regexp -line "^rsr$n\\s*=\\s*(\\S+)" $lt -> a]} {incr n} {
        if {![regexp -line "^rsf$n\\s*=\\s*(\\S+)" $lt -> b]} { continue }
        set last 0.0; set lag {}
        foreach f {q0 q1 up} {
            regexp -line "^${f}f$n\\s*=\\s*(\\S+)" $lt -> t
            lappend lag [format %.1f [expr {($t - $a) * 1e12}]]
            if {$t > $last} { set last $t }
        }
        lappend ws [format %.1f [expr {($b - $a) * 1e12}]]
        lappend ms [format %.1f [expr {($b - $last) * 1e12}]]
        lappend lags $lag
    }
    if {[llength $ws]} {
        puts "reset [file tail $lf]: rst width (ps) min [tcl::mathfunc::min {*}$ws] max [tcl::mathfunc::max {*}$ws]; after the last flop's clear (ps) min [tcl::mathfunc::min {*}$ms] max [tcl::mathfunc::max {*}$ms]; q0 q1 up through vdd/2 after rst rose, per comparison: [join $lags {, }]"
    }
}
puts "failed [llength $failed]; cpu_s [format %.1f $cpu]; wall_s [format %.1f [expr {([clock milliseconds] - $t_wall) / 1000.0}]]"
