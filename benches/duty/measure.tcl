# Measurements of the duty bench (benches/duty.tcl): the duty cycle of a waveform from its
# crossings of a level, and the statistics over the mismatch seeds. Every proc fails (never
# guesses) on a missing, garbled or too short input. Tests: tests/test_duty.tcl.

namespace eval duty {}

# The crossings of LEVEL by WAVE (a flat list t0 v0 t1 v1 ..., time rising), each {t dir}: dir 1
# for a rise (from below the level to at or above it), -1 for a fall (from at or above to below);
# t by linear interpolation between the two samples around it. Rises and falls alternate.
proc duty::crossings {wave level} {
    if {[llength $wave] % 2 != 0} { return -code error "duty: a waveform is a list of time and value pairs" }
    set out {}
    set pt ""
    foreach {t v} $wave {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            return -code error "duty: the waveform holds a pair that is not two numbers: '$t $v'"
        }
        if {$pt ne ""} {
            if {$t <= $pt} { return -code error "duty: time does not rise in the waveform at $t" }
            if {$pv < $level && $v >= $level} {
                lappend out [list [expr {$pt + ($level - $pv) / ($v - $pv) * ($t - $pt)}] 1]
            } elseif {$pv >= $level && $v < $level} {
                lappend out [list [expr {$pt + ($pv - $level) / ($pv - $v) * ($t - $pt)}] -1]
            }
        }
        set pt $t
        set pv $v
    }
    return $out
}

# The duty cycle of WAVE at LEVEL, in percent: the time above the level over whole periods, each
# from a rising crossing to the next, counting only crossings after T_SKIP (the start-up), over
# the first NEED whole periods or more (every whole period after t_skip). Returns a dict: duty_pct,
# periods (the count), period_s (their mean). Fails with fewer than NEED whole periods.
proc duty::duty_pct {wave level t_skip need} {
    set kept {}
    foreach c [duty::crossings $wave $level] {
        if {[lindex $c 0] > $t_skip} { lappend kept $c }
    }
    # Start at the first rise.
    while {[llength $kept] > 0 && [lindex $kept 0 1] != 1} { set kept [lrange $kept 1 end] }
    set high 0.0
    set total 0.0
    set n 0
    for {set i 0} {$i + 2 < [llength $kept]} {incr i 2} {
        lassign [lindex $kept $i] tr dr
        lassign [lindex $kept [expr {$i + 1}]] tf df
        lassign [lindex $kept [expr {$i + 2}]] tn dn
        if {$dr != 1 || $df != -1 || $dn != 1} { return -code error "duty: the crossings do not alternate at [format %.4g $tr] s" }
        set high [expr {$high + ($tf - $tr)}]
        set total [expr {$total + ($tn - $tr)}]
        incr n
    }
    if {$n < $need} {
        return -code error "duty: $n whole periods after [format %.3g $t_skip] s, $need needed"
    }
    return [dict create duty_pct [expr {100.0 * $high / $total}] periods $n period_s [expr {$total / $n}]]
}

# Mean and sample standard deviation (n - 1) of VALUES, at least two numbers: {mean sigma}.
proc duty::stats {values} {
    set n [llength $values]
    if {$n < 2} { return -code error "duty: statistics need two values or more, got $n" }
    set sum 0.0
    foreach v $values {
        if {![string is double -strict $v]} { return -code error "duty: '$v' is not a number" }
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / ($n - 1))}]]
}

# The index in VALUES (duty cycles in percent) of the one farthest from 50 %; the first of equals.
proc duty::worst {values} {
    if {[llength $values] == 0} { return -code error "duty: no values to pick the worst from" }
    set best -1
    set far -1.0
    set i 0
    foreach v $values {
        if {![string is double -strict $v]} { return -code error "duty: '$v' is not a number" }
        if {abs($v - 50.0) > $far} { set far [expr {abs($v - 50.0)}]; set best $i }
        incr i
    }
    return $best
}
