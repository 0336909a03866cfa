#!/usr/bin/env tclsh
# Runs the behavioural development loop (dev/loop_behavioural.sp) for one case and prints its
# figures. A development tool, not a sign-off bench.
#
# Usage: tclsh dev/run.tcl CASE [RUNDIR] [CORNER]
#   CASE   split (k from the residue, aligned), k0 (k held at 0), late (k one comparison late)
#   RUNDIR run folder, default build/dev/CASE; CORNER tt (default), ss or ff (header and lpf R, C)
#
# Figures, all from the run's waveforms (rising crossings at half swing, linear interpolation):
#   phase0_ps       first comparison's timing error against the settled one, ps
#   lock_ppm        mean VCO frequency from its first to its last rising edge within the last 64
#                   reference periods, against (N + F) fref, ppm (signed; the row takes |x|)
#   settle_phase_ns time after which the PFD timing error (ref - phi0 - tup - eps Tv) stays
#                   within 2 ps of its settled value (the edges are read to about 1 ps)
#   settle_freq_ns  time after which the VCO frequency, averaged over each 8 reference periods
#                   (one period of the F = 1/8 pattern), stays within 100 ppm
#   ripple_frac_uv  amplitude of the 31.25 MHz (fref / 8) component of vctrl over the last 64
#                   reference periods, uV; ripple_ref_uv the same at 250 MHz
#   spur_frac_dbc, spur_ref_dbc  those through kvco as narrow-band FM: 20 log10(kvco A / 2 fm)
# Exits non-zero when a step fails or the analysis did not reach its end.

set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "dev/run: $msg"; exit 1 }

if {[llength $argv] < 1 || [llength $argv] > 3} { fail "usage: tclsh dev/run.tcl CASE \[RUNDIR\] \[CORNER\]" }
set case [lindex $argv 0]
set cases {split 1 k0 0 late 2}
if {![dict exists $cases $case]} { fail "no case '$case': the cases are split, k0, late" }
set rundir [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build dev $case]}]]
set corner [expr {[llength $argv] > 2 ? [lindex $argv 2] : "tt"}]

# The deck's parameters that the measurement needs (kept equal to dev/loop_behavioural.sp).
set fref 250e6; set nfrac 16.125; set tup 500e-12; set kvco 5e9; set fnum 32

file mkdir $rundir
if {[catch {exec make -C $root netlist spiceinit 2>@1} said]} { fail "make: $said" }
if {[catch {exec tclsh [file join $root scripts header.tcl] $corner} hdr]} { fail "header: $hdr" }
set h [open [file join $rundir header.sp] w]; puts $h $hdr; close $h
file copy -force [file join $root build xschem lpf.spice] [file join $rundir lpf.spice]
file copy -force [file join $root dev loop_behavioural.sp] [file join $rundir deck.sp]
if {[catch {exec iverilog -g2012 -s loop_behavioural -Ploop_behavioural.SPLIT=[dict get $cases $case] \
        -Ploop_behavioural.N_INT=[expr {int($nfrac)}] -Ploop_behavioural.F_NUM=$fnum \
        -o [file join $rundir loop.vvp] [file join $root dev behavioural.v] \
        [file join $root dev standin_acc.v] 2>@1} said]} { fail "iverilog: $said" }
set env(SPICE_USERINIT_DIR) [file join $root build spice]
set log [file join $rundir ngspice.log]
cd $rundir
catch {exec ngspice -b deck.sp >& $log}
set h [open $log]; set text [read $h]; close $h
if {![string match "*analysis done*" $text] || ![file exists loop.dat]} { fail "the analysis did not end: see $log" }

# Read the waveforms: wrdata writes a time column before each vector.
set h [open loop.dat]
set t {}; set osc {}; set ref {}; set phi0 {}; set vc {}; set ph {}
while {[gets $h line] >= 0} {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] != 10} continue
    lappend t [lindex $w 0]; lappend osc [lindex $w 1]; lappend ref [lindex $w 3]
    lappend phi0 [lindex $w 5]; lappend vc [lindex $w 7]; lappend ph [lindex $w 9]
}
close $h
if {[llength $t] < 1000} { fail "loop.dat holds too few points" }
regexp {vdd=([0-9.eE+-]+)} $hdr -> vdd

proc rises {t x th} {
    set out {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $x [expr {$i - 1}]]; set b [lindex $x $i]
        if {$a < $th && $b >= $th} {
            set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
            lappend out [expr {$ta + ($th - $a) / ($b - $a) * ($tb - $ta)}]
        }
    }
    return $out
}
# Linear interpolation of x at time tx (t ascending).
proc interp {t x tx} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tx} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    return [expr {[lindex $x $lo] + ([lindex $x $hi] - [lindex $x $lo]) * ($tx - $ta) / ($tb - $ta)}]
}

set oe [rises $t $osc [expr {0.5 * $vdd}]]
set re [rises $t $ref [expr {0.5 * $vdd}]]
set pe [rises $t $phi0 0.5]
set tref [expr {1.0 / $fref}]
set tv [expr {1.0 / ($nfrac * $fref)}]
set tend [lindex $t end]
set nper [expr {min([llength $re], [llength $pe])}]
if {$nper < 100} { fail "only $nper comparisons in the run" }

# PFD timing error per comparison: ref - phi0 - tup - eps Tv, eps = frac(n F) (split case).
# The k0 and late cases keep the same eps reference, so their settled value is an average.
set errs {}
for {set n 0} {$n < $nper} {incr n} {
    set eps [expr {(($n * $fnum) % 256) / 256.0}]
    if {$case eq "k0"} { set eps 0.0 }
    lappend errs [expr {[lindex $re $n] - [lindex $pe $n] - $tup - $eps * $tv}]
}
set wstart [expr {$tend - 64 * $tref}]
set sum 0.0; set cnt 0
for {set n 0} {$n < $nper} {incr n} {
    if {[lindex $re $n] >= $wstart} { set sum [expr {$sum + [lindex $errs $n]}]; incr cnt }
}
set efinal [expr {$sum / $cnt}]
set phase0 [expr {([lindex $errs 0] - $efinal) * 1e12}]
set settle_phase 0.0
set band 2e-12
for {set n 0} {$n < $nper} {incr n} {
    if {abs([lindex $errs $n] - $efinal) > $band} { set settle_phase [lindex $re [expr {min($n + 1, $nper - 1)}]] }
}

# Frequency from the VCO phase, averaged over each 8 reference periods.
set settle_freq 0.0
set ftarget [expr {$nfrac * $fref}]
for {set n 0} {$n + 8 < [llength $re]} {incr n} {
    set ta [lindex $re $n]; set tb [lindex $re [expr {$n + 8}]]
    set f [expr {([interp $t $ph $tb] - [interp $t $ph $ta]) / ($tb - $ta)}]
    if {abs($f / $ftarget - 1) > 100e-6} { set settle_freq $tb }
}

# Divider check: VCO edges between consecutive phi0 edges, summed over each 8 cycles, must be
# 8 (N + F) = 129; a different sum is a lost or doubled edge (a glitch of the co-simulation).
set glitches 0
set counts {}
set j 0
for {set n 0} {$n + 1 < [llength $pe]} {incr n} {
    set a [lindex $pe $n]; set b [lindex $pe [expr {$n + 1}]]
    while {$j < [llength $oe] && [lindex $oe $j] <= $a} { incr j }
    set c 0; set jj $j
    while {$jj < [llength $oe] && [lindex $oe $jj] <= $b} { incr c; incr jj }
    lappend counts $c
}
for {set n 0} {$n + 8 <= [llength $counts]} {incr n 8} {
    set s 0; foreach c [lrange $counts $n [expr {$n + 7}]] { incr s $c }
    if {$s != round(8 * $nfrac)} { incr glitches }
}

# lock_ppm from VCO edges in the last 64 reference periods.
set first {}; set last {}; set nedge 0
foreach e $oe {
    if {$e >= $wstart} { if {$first eq {}} { set first $e }; set last $e; incr nedge }
}
set fmean [expr {($nedge - 1) / ($last - $first)}]
set lock_ppm [expr {($fmean / $ftarget - 1) * 1e6}]

# Single-bin amplitude of vctrl at fm over the window (trapezoid on the simulator's points).
proc tone {t x t0 t1 fm} {
    set re 0.0; set im 0.0
    set w [expr {2 * acos(-1) * $fm}]
    set n [llength $t]
    set pt {}; set px {}
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $t0 || $ti > $t1} continue
        set xi [lindex $x $i]
        if {$pt ne {}} {
            set dt [expr {$ti - $pt}]
            set re [expr {$re + 0.5 * $dt * ($xi * cos($w * $ti) + $px * cos($w * $pt))}]
            set im [expr {$im + 0.5 * $dt * ($xi * sin($w * $ti) + $px * sin($w * $pt))}]
        }
        set pt $ti; set px $xi
    }
    return [expr {2.0 / ($t1 - $t0) * hypot($re, $im)}]
}
set ffrac [expr {$fref * $fnum / 256.0}]
set afrac [tone $t $vc $wstart $tend $ffrac]
set aref [tone $t $vc $wstart $tend $fref]
proc dbc {kvco a fm} { return [expr {20 * log10($kvco * $a / (2 * $fm))}] }

set vmean [expr {[interp $t $vc $tend]}]
puts "case = $case"
puts "corner = $corner"
puts [format "phase0_ps = %.2f" $phase0]
puts [format "settled_offset_ps = %.2f" [expr {$efinal * 1e12}]]
puts [format "lock_ppm = %.3f" $lock_ppm]
puts "divider_glitches = $glitches"
puts [format "vctrl_end_v = %.5f" $vmean]
if {$case eq "split"} {
    puts [format "settle_phase_ns = %.1f" [expr {$settle_phase * 1e9}]]
} else {
    puts "settle_phase_ns = n/a (the timing error follows the residue when k does not cancel it)"
}
puts [format "settle_freq_ns = %.1f" [expr {$settle_freq * 1e9}]]
puts [format "ripple_frac_uv = %.3f" [expr {$afrac * 1e6}]]
puts [format "ripple_ref_uv = %.2f" [expr {$aref * 1e6}]]
puts [format "spur_frac_dbc = %.1f" [dbc $kvco $afrac $ffrac]]
puts [format "spur_ref_dbc = %.1f" [dbc $kvco $aref $fref]]
