#!/usr/bin/env tclsh
# Dev bench: the highest clock frequency at which the mmd still divides exactly, at one corner.
# Steps up through the given frequencies (GHz, ascending) and stops at the first at which any
# of the given ratios misses (a wrong count of clock periods in a div period, or no div at all);
# the retimer rides along, so phi0 must also appear once a div period.
# Usage, from the project root: tclsh benches/dev/mmd_fmax.tcl CORNER RUNDIR "F1 F2 ..." "R1 R2 ..."
# Prints one line a run and `mmd.fmax_ghz = F` (the last frequency at which every ratio passed).
source [file join [pwd] benches dev mmd_common.tcl]
lassign $argv corner rundir freqs ratios
set vdd [dict get [corner $corner] vdd]
set best none
foreach fghz $freqs {
    set f [expr {$fghz * 1e9}]
    set allok 1
    foreach n $ratios {
        set ok 0
        if {[catch {
            set w [mmdbench::run [file join $rundir fmax-$corner-$fghz-$n] \
                [mmdbench::deck $corner $f [mmdbench::static_ratio $n] [expr {(2 + 5 * $n) / $f}]]]
            set t [mmdbench::timing $w $vdd 2]
            set ok [expr {[lsort -unique [dict get $t counts]] eq $n && [llength [dict get $t div_to_phi0]] == [llength [dict get $t counts]]}]
            set said [dict get $t counts]
        } err]} { set said "error: [lindex [split $err \n] 0]" }
        puts "$corner $fghz GHz ratio $n: [expr {$ok ? "ok" : "MISS"}] ($said)"
        flush stdout
        if {!$ok} { set allok 0; break }
    }
    if {!$allok} break
    set best $fghz
}
puts "mmd.fmax_ghz = $best"
