#!/usr/bin/env tclsh
# Dev bench: the mmd at static ratios. For each ratio, the clock periods in each div period
# (after two settling periods), the div, phi0 and phi1 pulse widths in clock periods, where the
# div rising edge falls after and before the clock's rising edges, and the div-to-phi0 delay.
# Usage, from the project root: tclsh benches/dev/mmd_ratio.tcl CORNER FREQ_GHZ RUNDIR [RATIO ...]
# (no ratio: 8 to 31). Prints one line a ratio and `mmd.fail_count = N` (ratios that missed).
source [file join [pwd] benches dev mmd_common.tcl]
lassign $argv corner fghz rundir
set ratios [lrange $argv 3 end]
if {$ratios eq ""} { for {set n 8} {$n <= 31} {incr n} { lappend ratios $n } }
set vdd [dict get [corner $corner] vdd]
set f [expr {$fghz * 1e9}]
set fails 0
foreach n $ratios {
    set tstop [expr {(2 + 5 * $n) / $f}]
    set w [mmdbench::run [file join $rundir $corner-$fghz-$n] [mmdbench::deck $corner $f [mmdbench::static_ratio $n] $tstop]]
    set t [mmdbench::timing $w $vdd 2]
    set c [lsort -unique [dict get $t counts]]
    set ok [expr {$c eq $n}]
    if {!$ok} { incr fails }
    puts [format "%s %s GHz ratio %2d: periods %-12s %s div_w %s phi0_w %s phi1_w %s div_after_ps %s div_before_ps %s div_to_phi0_ps %s" \
        $corner $fghz $n [dict get $t counts] [expr {$ok ? "ok" : "MISS"}] \
        [mmdbench::range [dict get $t div_width]] [mmdbench::range [dict get $t phi0_width]] [mmdbench::range [dict get $t phi1_width]] \
        [lmap x [mmdbench::range [dict get $t div_after_rise]] {format %.1f [expr {$x*1e12}]}] \
        [lmap x [mmdbench::range [dict get $t div_before_rise]] {format %.1f [expr {$x*1e12}]}] \
        [lmap x [mmdbench::range [dict get $t div_to_phi0]] {format %.1f [expr {$x*1e12}]}]]
    flush stdout
}
puts "mmd.fail_count = $fails"
