# Tests of the pfd_window driver's measurements (benches/dev/pfd_window.tcl): a probe's outcome,
# a floating node's hold and the blank part's schedule.
# Run: tclsh tests/test_pfd_window.tcl
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches model charge.tcl]
source [file join $root benches dev pfd_window.tcl]

# a flop output: low, rising through 0.35 V at 1.1 ns, falling through it at 1.3 ns
set ts {0 1e-9 1.2e-9 1.4e-9 3e-9}
set glitch {0 0 0.7 0 0}
set held {0 0 0.7 0.7 0.7}

test outcome-1 {a pulse that rises and falls is a glitch, its width through the level} -body {
    set o [pfdwin::outcome $ts $glitch 0.35 0.9e-9 2.9e-9]
    list [dict get $o outcome] [format %.1f [expr {[dict get $o width] * 1e12}]] [format %.1f [expr {[dict get $o rise] * 1e12}]]
} -result {glitch 200.0 1100.0}
test outcome-2 {a rise still high at the recovery is taken, its delay from the probe edge} -body {
    set o [pfdwin::outcome $ts $held 0.35 1.0e-9 2.9e-9]
    list [dict get $o outcome] [format %.1f [expr {[dict get $o delay] * 1e12}]]
} -result {taken 100.0}
test outcome-3 {an output that stays below the level is lost, with its peak} -body {
    set o [pfdwin::outcome $ts {0 0 0.2 0 0} 0.35 0.9e-9 2.9e-9]
    list [dict get $o outcome] [dict get $o peak]
} -result {lost 0.2}
test outcome-4 {a pulse of the other sign is not read as set} -body {
    dict get [pfdwin::outcome $ts {0 0 -0.7 0 0} 0.35 0.9e-9 2.9e-9] outcome
} -result lost
test outcome-5 {no sample inside the interval fails} -body {
    pfdwin::outcome $ts $glitch 0.35 3.5e-9 4e-9
} -returnCodes error -match glob -result {*no sample*}
test outcome-6 {a garbled waveform fails} -body {
    pfdwin::outcome $ts {0 0 x 0 0} 0.35 0.9e-9 2.9e-9
} -returnCodes error -match glob -result {*not a number*}

test hold-1 {a node decaying linearly; its flop flips when the output falls through the level} -body {
    # x from 0.7 V falls 1 mV a ns; q set until 50 ns, then falls
    set t {0 1e-9 50e-9 50.1e-9 200e-9}
    set x {0.7 0.699 0.65 0.6499 0.5}
    set q {0.7 0.7 0.7 0 0}
    set h [pfdwin::hold $t $x $q 0.35 0 150e-9]
    list [dict get $h q_set] [format %.3f [expr {[dict get $h flip] * 1e9}]] [lmap v [dict get $h levels] {format %.4g $v}]
} -result {1 50.050 {1e-10 0.6999 1e-09 0.699 1e-08 0.69 1e-07 0.6 1.5e-07 0.55}}
test hold-2 {a clear flop that stays clear has no flip} -body {
    dict get [pfdwin::hold {0 1e-6} {0 0.01} {0 0} 0.35 0 1e-6] flip
} -result {}
test hold-3 {a phase outside the waveform fails} -body {
    pfdwin::hold {0 1e-6} {0 0.01} {0 0} 0.35 0 2e-6
} -returnCodes error -match glob -result {*outside*}

test schedule-1 {a ref block: the probe at the ref kind's rst rise plus delta, the recovery, 6.5 ns} -body {
    lassign [pfdwin::schedule {{ref 100e-12}} {ref 2.1e-9 phi 2.0e-9} 3e-9 250e-12] stim info tstop
    set b [lindex $info 0]
    list [format %.3f [expr {[dict get $b probe] * 1e9}]] [format %.3f [expr {[dict get $b rec] * 1e9}]] [format %.1f [expr {$tstop * 1e9}]] \
        [llength [dict get $stim ref]] [lmap p [dict get $stim phi1] {format %.2f [expr {[lindex $p 0] * 1e9}]}]
} -result {5.200 7.000 9.5 4 {1.15 4.55 7.25}}
test schedule-2 {a phi block: phi1 a VCO period after each phi0, 6 ns} -body {
    lassign [pfdwin::schedule {{phi 0} {phi ""}} {ref 2.1e-9 phi 2.0e-9} 3e-9 250e-12] stim info tstop
    list [format %.1f [expr {$tstop * 1e9}]] [lmap p [dict get $stim phi0] {format %.2f [expr {[lindex $p 0] * 1e9}]}] \
        [lmap p [dict get $stim phi1] {format %.2f [expr {[lindex $p 0] * 1e9}]}] [dict get [lindex $info 1] probe]
} -result {15.0 {0.90 3.00 5.00 6.60 9.00 12.60} {1.15 3.25 5.25 6.85 9.25 12.85} {}}
test schedule-3 {an unknown block kind fails} -body {
    pfdwin::schedule {{up 0}} {} 3e-9 250e-12
} -returnCodes error -match glob -result {*no block kind*}

test pulses-1 {a pulse's PWL points: 0 V, the rise over the edge, the fall after the width} -body {
    pfdwin::pulses {{1e-9 2e-10}} 2e-11
} -result {0 0 1.00000e-09 0 1.02000e-09 vdd 1.20000e-09 vdd 1.22000e-09 0}

test pulses-2 {overlapping pulses fail} -body {
    pfdwin::pulses {{1e-9 2e-9} {2.5e-9 1e-10}} 2e-11
} -returnCodes error -match glob -result {*overlaps*}

cleanupTests
