#!/usr/bin/env tclsh
# Dev bench: the mmd with a ratio that changes every cycle, as the logic changes it.
# The logic updates the ratio bits once a cycle, 0.2 to 1.0 ns after the div rising edge (on the
# retimed edge, through its bridge and the drv buffers). This bench stands in for it with a PWL
# on each ratio bit (15 ps edges) into a drv leaf: a pre-run at the first ratio finds the div
# edge t0 at which the sequence starts; each later div edge is placed from the documented rule,
# "the ratio presented during cycle k sets the length of cycle k+1" (cycle k runs from div edge k
# to div edge k+1), and the bits of seq[k] are applied DELAY after div edge k+1. The measured cycle
# lengths are then compared with the rule, and the measured delay from each div edge to the
# ratio bits' crossing (after the drv buffer) is printed, so the bench shows that the stimulus
# sat where it was meant to.
# Usage, from the project root:
#   tclsh benches/dev/mmd_seq.tcl CORNER FREQ_GHZ RUNDIR DELAY_NS SEQNAME
# SEQNAME: s1617 (16 and 17, the specification's example, fixed pseudo-random order), s1516 (15
# and 16: the range-extension bit changes), sall (12 to 25 in a fixed pseudo-random order).
# Prints `mmd.seq_mismatches = N` (cycles whose length differs from the rule).
source [file join [pwd] benches dev mmd_common.tcl]
lassign $argv corner fghz rundir delayns seqname
set vdd [dict get [corner $corner] vdd]
set f [expr {$fghz * 1e9}]
set T [expr {1.0 / $f}]
set delay [expr {$delayns * 1e-9}]
# A fixed linear congruential sequence, so every run sees the same ratios.
proc lcg {state} { expr {(1103515245 * $state + 12345) % 2147483648} }
set s 12345
set seq {}
for {set k 0} {$k < 24} {incr k} {
    set s [lcg $s]
    set u [expr {($s >> 16) & 0x7fff}]
    switch $seqname {
        s1617 { lappend seq [expr {16 + $u % 2}] }
        s1516 { lappend seq [expr {15 + $u % 2}] }
        sall  { lappend seq [expr {12 + $u % 14}] }
        default { error "no sequence $seqname" }
    }
}
set first [lindex $seq 0]
set seq [lrange $seq 1 end]
# Pre-run at the first ratio: the div edges before the sequence starts.
set pre [mmdbench::run [file join $rundir seq-$corner-$seqname-pre] \
    [mmdbench::deck $corner $f [mmdbench::static_ratio $first] [expr {(2 + 4 * $first) / $f}]]]
set dr [mmdbench::edges $pre div $vdd rise]
if {[llength $dr] < 3} { error "the pre-run gave [llength $dr] div edges" }
set t0 [lindex $dr 2]
# Planned edges: cycles 0 and 1 (from t0) have the length of the first ratio, which is the one
# presented until t0 + DELAY; seq[k], presented during cycle k+1, sets cycle k+2.
set plan [list $t0]
set len [list $first $first]
set t [expr {$t0 + $first * $T}]
lappend plan $t
set t [expr {$t + $first * $T}]
lappend plan $t
foreach r [lrange $seq 0 end-1] { set t [expr {$t + $r * $T}]; lappend plan $t; lappend len $r }
# PWL of each bit: the first ratio until t0 + DELAY, then seq[k] from plan[k+1] + DELAY.
set lines ""
for {set b 0} {$b < 5} {incr b} {
    set v [expr {(($first >> $b) & 1) * $vdd}]
    set pts "0 $v"
    set k 0
    foreach r $seq {
        set te [expr {[lindex $plan [expr {$k + 1}]] + $delay}]
        set nv [expr {(($r >> $b) & 1) * $vdd}]
        append pts " [expr {$te}] $v [expr {$te + 15e-12}] $nv"
        set v $nv
        incr k
    }
    append lines "Vr$b r${b}s 0 pwl($pts)\n"
}
set tstop [expr {[lindex $plan end] + 3e-9}]
set decktext [mmdbench::deck $corner $f $lines $tstop]
set decktext [string map {"wrdata waves.txt v(clk) v(div) v(phi0) v(phi1)" "wrdata waves.txt v(clk) v(div) v(phi0) v(phi1) v(ratio0) v(ratio4)"} $decktext]
set w [mmdbench::run [file join $rundir seq-$corner-$fghz-$seqname-$delayns] $decktext]
set ck [mmdbench::edges $w clk $vdd rise]
set dr [mmdbench::edges $w div $vdd rise]
set mism 0
set lens {}
# Match measured div edges to the plan by nearest time (they differ by picoseconds when right).
set got {}
foreach tp $plan {
    set best ""
    foreach x $dr { if {abs($x - $tp) < 0.5 * $T} { set best $x } }
    lappend got $best
}
for {set k 0} {$k < [llength $plan] - 1} {incr k} {
    set a [lindex $got $k]; set b [lindex $got [expr {$k + 1}]]
    if {$a eq "" || $b eq ""} {
        incr mism
        lappend lens "?"
        continue
    }
    set n [mmdbench::count_in $ck $a $b]
    lappend lens $n
    if {$n != [lindex $len $k]} { incr mism }
}
# Measured delay from div edge to ratio-bit crossings (after the drv), for the bits that moved.
set moves {}
foreach bit {ratio0 ratio4} {
    foreach edge {rise fall} {
        foreach x [measure::crossings [dict get $w time] [dict get $w $bit] [expr {$vdd / 2.0}] $edge] {
            set d [mmdbench::last_before $dr $x]
            if {$d ne ""} { lappend moves [expr {($x - $d) * 1e9}] }
        }
    }
}
puts "# $corner $fghz GHz, sequence $seqname, update [format %.2f $delayns] ns after div"
puts "# planned lengths: $len"
puts "# measured:        $lens"
if {[llength $moves]} {
    lassign [mmdbench::range $moves] lo hi
    puts [format "# ratio bits crossed %.3f to %.3f ns after the div rising edge" $lo $hi]
}
puts "mmd.seq_mismatches = $mism"
