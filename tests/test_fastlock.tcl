# Tests of benches/model/fastlock.tcl (the model bench's R1 with the fast-lock switch on and off):
# a known answer for R1 from the exact admittance, tight enough to catch a factor of 2 or a
# capacitor left out, the swapped capacitors' network, the deck's switch state in both orders, and garbled inputs
# and logs, which must raise an error. Run: tclsh tests/test_fastlock.tcl.

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib deck.tcl]
source [file join $here .. benches model fastlock.tcl]

proc near {a b tol} {
    if {abs($a - $b) <= $tol} { return 1 }
    return "got $a, expected $b within $tol"
}

# The lpf network's admittance at angular frequency w, exactly (complex arithmetic by hand):
# 1/(R1 + 1/jwC1) + jwC2 + 1/(R2 + 1/jwC3), as a list {re im}.
proc y_exact {r1 c1 c2 c3 r2 w} {
    set a1 $r1; set b1 [expr {-1.0 / ($w * $c1)}]
    set d1 [expr {$a1 * $a1 + $b1 * $b1}]
    set g [expr {$a1 / $d1}]; set s [expr {-$b1 / $d1}]
    set s [expr {$s + $w * $c2}]
    if {$c3 > 0} {
        set a3 $r2; set b3 [expr {-1.0 / ($w * $c3)}]
        set d3 [expr {$a3 * $a3 + $b3 * $b3}]
        set g [expr {$g + $a3 / $d3}]; set s [expr {$s - $b3 / $d3}]
    }
    return [list $g $s]
}

set w1m [expr {2 * acos(-1) * 1e6}]

test fastlock-r1-known "R1 back from the exact admittance at 1 MHz, on and off, the corners' values" -body {
    set out {}
    foreach r1 {241.0 965.0 1158.0} {
        lassign [y_exact $r1 800e-12 10.4e-12 1.6e-12 1000.0 $w1m] yr yi
        lappend out [near [fastlock::r1_from_y $yr $yi $w1m 10.4e-12 1.6e-12 1000.0] $r1 [expr {1e-6 * $r1}]]
    }
    set out
} -result {1 1 1}

test fastlock-r1-swapped "C1 and C2 drawn with each other's values: R1 still comes back (no first-order form)" -body {
    lassign [y_exact 965.0 10.4e-12 800e-12 1.6e-12 1000.0 $w1m] yr yi
    near [fastlock::r1_from_y $yr $yi $w1m 800e-12 1.6e-12 1000.0] 965.0 0.01
} -result 1

test fastlock-r1-caps "C2 and C3 count: C2 left out moves R1 by more than 2 %, C3's branch by more than 0.1 %; a factor of 2 in w shows" -body {
    lassign [y_exact 241.0 800e-12 10.4e-12 1.6e-12 1000.0 $w1m] yr yi
    set no_c2 [fastlock::r1_from_y $yr $yi $w1m 1e-18 1.6e-12 1000.0]
    set no_c3 [fastlock::r1_from_y $yr $yi $w1m 10.4e-12 0.0 0.0]
    set w2 [fastlock::r1_from_y $yr $yi [expr {2 * $w1m}] 10.4e-12 1.6e-12 1000.0]
    list [expr {abs($no_c2 / 241.0 - 1) > 0.02}] [expr {abs($no_c3 / 241.0 - 1) > 1e-3}] [expr {abs($w2 / 241.0 - 1) > 0.02}]
} -result {1 1 1}

test fastlock-r1-bad "garbled or non-positive inputs fail" -body {
    set r {}
    foreach args [list {abc 1e-3 6.3e6 10e-12 0 0} {1e-3 {} 6.3e6 10e-12 0 0} {1e-3 2e-4 0 10e-12 0 0} \
                  {1e-3 2e-4 6.3e6 -1 0 0} {1e-3 2e-4 6.3e6 10e-12 -1e-12 0} {1e-3 2e-4 6.3e6 10e-12 1.6e-12 {}} \
                  [list -1e-3 2e-4 $w1m 10e-12 0 0] [list 0.0 [expr {$w1m * 10e-12}] $w1m 10e-12 0 0]] {
        lappend r [catch {fastlock::r1_from_y {*}$args}]
    }
    set r
} -result {1 1 1 1 1 1 1 1}

test fastlock-deck "the deck: fast at vdd for on, at 0 for off; cp on the AC source; hold at 0" -body {
    set on [fastlock::deck_text /h.sp /n.spice 0.375 1 0.7]
    set off [fastlock::deck_text /h.sp /n.spice 0.375 0 0.7]
    list [regexp {\nxlpf cp vctrl 0 vdd vdd 0 lpf\n} $on] [regexp {\nxlpf cp vctrl 0 0 vdd 0 lpf\n} $off] \
        [regexp {\nvcp cp 0 dc 0.375 ac 1\n} $on] [regexp {ac lin 1 1meg 1meg} $off] \
        [regexp {v\(xlpf.fastb\)=0\n} $on] [regexp {v\(xlpf.fastb\)=0.7\n} $off]
} -result {1 1 1 1 1 1}

test fastlock-log "the log's yr and yi are read; a missing or garbled one fails" -body {
    list [fastlock::y_of_log "No. of Data Rows : 1\nyr = 1.0234e-03\nyi = 2.11e-04\n"] \
        [catch {fastlock::y_of_log "No. of Data Rows : 1\nyi = 2.11e-04\n"}] \
        [catch {fastlock::y_of_log "yr = nan?\nyi = 1e-4\n"}]
} -result {{1.0234e-03 2.11e-04} 1 1}

tcltest::cleanupTests
