# Tests of benches/model/fastlock.tcl (the model bench's R1 with the fast-lock switch on and off):
# a known answer for R1 from the impedance's real part, tight enough to catch a factor of 2 or a
# capacitor taken in the wrong place, the deck's switch state in both orders, and garbled inputs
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

# The real part of the lpf network's impedance at angular frequency w, exactly (complex
# arithmetic by hand): (R1 + 1/jwC1) || 1/jwC2 || (R2 + 1/jwC3).
proc rez_exact {r1 c1 c2 c3 r2 w} {
    # admittances: Y1 = 1 / (R1 - j/(w C1)), Y2 = j w C2, Y3 = 1 / (R2 - j/(w C3))
    set a1 $r1; set b1 [expr {-1.0 / ($w * $c1)}]
    set d1 [expr {$a1 * $a1 + $b1 * $b1}]
    set g [expr {$a1 / $d1}]; set s [expr {-$b1 / $d1}]
    set s [expr {$s + $w * $c2}]
    if {$c3 > 0} {
        set a3 $r2; set b3 [expr {-1.0 / ($w * $c3)}]
        set d3 [expr {$a3 * $a3 + $b3 * $b3}]
        set g [expr {$g + $a3 / $d3}]; set s [expr {$s - $b3 / $d3}]
    }
    return [expr {$g / ($g * $g + $s * $s)}]
}

test fastlock-r1-known "R1 back from the exact impedance at 10 kHz, on and off, the corners' values" -body {
    set w [expr {2 * acos(-1) * 1e4}]
    set out {}
    foreach r1 {241.0 965.0 1158.0} {
        set rez [rez_exact $r1 800e-12 10.4e-12 1.6e-12 1000.0 $w]
        lappend out [near [fastlock::r1_from_rez $rez 800e-12 10.4e-12 1.6e-12 1000.0] $r1 [expr {1e-3 * $r1}]]
    }
    set out
} -result {1 1 1}

test fastlock-r1-caps "C2 and C3 count: left out, R1 reads 3 % low; C1 and C2 swapped, far off" -body {
    set w [expr {2 * acos(-1) * 1e4}]
    set rez [rez_exact 241.0 800e-12 10.4e-12 1.6e-12 1000.0 $w]
    set no_c2 [fastlock::r1_from_rez $rez 800e-12 1e-18 0.0 0.0]
    set swapped [fastlock::r1_from_rez $rez 10.4e-12 800e-12 1.6e-12 1000.0]
    list [expr {$no_c2 > 0.96 * 241.0 && $no_c2 < 0.98 * 241.0}] [expr {$swapped > 1000 * 241.0}]
} -result {1 1}

test fastlock-r1-bad "garbled or non-positive inputs fail" -body {
    set r {}
    foreach args {{abc 800e-12 10e-12 0 0} {0.0 800e-12 10e-12 0 0} {240 0 10e-12 0 0} {240 800e-12 -1 0 0}
                  {240 800e-12 10e-12 -1e-12 0} {240 800e-12 10e-12 1.6e-12 {}} {1e-9 800e-12 10e-12 1.6e-12 1000}} {
        lappend r [catch {fastlock::r1_from_rez {*}$args}]
    }
    set r
} -result {1 1 1 1 1 1 1}

test fastlock-deck "the deck: fast at vdd for on, at 0 for off; cp on the AC source; hold at 0" -body {
    set on [fastlock::deck_text /h.sp /n.spice 0.375 1 0.7]
    set off [fastlock::deck_text /h.sp /n.spice 0.375 0 0.7]
    list [regexp {\nxlpf cp vctrl 0 vdd vdd 0 lpf\n} $on] [regexp {\nxlpf cp vctrl 0 0 vdd 0 lpf\n} $off] \
        [regexp {\nvcp cp 0 dc 0.375 ac 1\n} $on] [regexp {ac lin 1 10k 10k} $off] \
        [regexp {v\(xlpf.fastb\)=0\n} $on] [regexp {v\(xlpf.fastb\)=0.7\n} $off]
} -result {1 1 1 1 1 1}

test fastlock-log "the log's rez is read; a missing or garbled one fails" -body {
    list [fastlock::rez_of_log "No. of Data Rows : 1\nrez = 2.4796032763e+02\nimz = -1.96e+04\n"] \
        [catch {fastlock::rez_of_log "No. of Data Rows : 1\nimz = -1.96e+04\n"}] \
        [catch {fastlock::rez_of_log "rez = nan?\n"}]
} -result {2.4796032763e+02 1 1}

tcltest::cleanupTests
