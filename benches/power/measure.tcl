# Measurements of the power bench (benches/power.tcl): the mean of a sampled waveform over a
# window, and the mean power that a supply source delivers. Every proc fails (never guesses) on a
# missing, garbled or too short input. Tests: tests/test_power.tcl.

namespace eval power {}

# The mean of the waveform (TIMES, VALUES: equal lists, time rising) over [T0, T1]: the integral by
# the trapezoidal rule on the samples (the values at T0 and T1 interpolated linearly), over
# T1 - T0. Fails when the window is empty or reaches outside the samples.
proc power::mean {times values t0 t1} {
    set n [llength $times]
    if {$n != [llength $values]} { return -code error "power: $n times against [llength $values] values" }
    if {$n < 2} { return -code error "power: a waveform needs two samples or more" }
    if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
        return -code error "power: the window '$t0' to '$t1' is empty"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        return -code error "power: the window [format %.4g $t0] to [format %.4g $t1] s reaches outside the samples ([format %.4g [lindex $times 0]] to [format %.4g [lindex $times end]] s)"
    }
    set sum 0.0
    set pt ""
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} { return -code error "power: the sample '$t $v' is not two numbers" }
        if {$pt ne ""} {
            if {$t < $pt} { return -code error "power: time steps back at $t" }
            # The part of [pt, t] inside the window, with the values at its ends interpolated.
            set a [expr {max($pt, $t0)}]
            set b [expr {min($t, $t1)}]
            if {$b > $a && $t > $pt} {
                set va [expr {$pv + ($v - $pv) * ($a - $pt) / ($t - $pt)}]
                set vb [expr {$pv + ($v - $pv) * ($b - $pt) / ($t - $pt)}]
                set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set pt $t
        set pv $v
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# The mean power (W) that a supply source of VDD volts delivers over [T0, T1], from the current
# ngspice reports for it (I, A: positive into the source's + terminal, so a source that delivers
# power reads negative): -VDD x mean(I). Fails when the source takes in more than 1 uW on the
# mean (a supply that is charged, not drained: a wrong sign or a wrong node).
proc power::supply_w {times current vdd t0 t1} {
    if {![string is double -strict $vdd] || $vdd <= 0} { return -code error "power: the supply '$vdd' is no positive voltage" }
    set p [expr {-$vdd * [power::mean $times $current $t0 $t1]}]
    if {$p < -1e-6} { return -code error "power: the supply takes in [format %.3g [expr {-$p}]] W: wrong sign or node" }
    return $p
}

# The sum of the current waveforms CURRENTS (a list of value lists, each on TIMES) sample by
# sample: the core's total supply current, for the window checks below. Fails when a list's
# length is not that of TIMES or a value is no number.
proc power::sum_currents {times currents} {
    set n [llength $times]
    if {[llength $currents] == 0} { return -code error "power: no current to sum" }
    set total [lrepeat $n 0.0]
    foreach c $currents {
        if {[llength $c] != $n} { return -code error "power: a current of [llength $c] samples against $n times" }
        set total [lmap a $total b $c {
            if {![string is double -strict $b]} { return -code error "power: the current sample '$b' is no number" }
            expr {$a + $b}
        }]
    }
    return $total
}

# The mean power (W) of the supply current I (A, on TIMES) at VDD over windows of WINDOW reference
# periods of TREF that start 0, 1, ... SHIFTS periods after T0: a list of SHIFTS + 1 powers. What
# a shorter settling before the window would have read, from the same run.
proc power::shifted_windows {times current vdd t0 tref window shifts} {
    if {![string is integer -strict $window] || $window < 1} { return -code error "power: the window must be 1 or more periods, not '$window'" }
    if {![string is integer -strict $shifts] || $shifts < 0} { return -code error "power: the shifts must be 0 or more, not '$shifts'" }
    set out {}
    for {set s 0} {$s <= $shifts} {incr s} {
        set a [expr {$t0 + $s * $tref}]
        lappend out [power::supply_w $times $current $vdd $a [expr {$a + $window * $tref}]]
    }
    return $out
}

# The running mean power (W) over the window from T0: after 1, 2, ... PERIODS reference periods
# of TREF, a list of PERIODS powers (the last is the whole window's).
proc power::running_mean {times current vdd t0 tref periods} {
    if {![string is integer -strict $periods] || $periods < 1} { return -code error "power: the periods must be 1 or more, not '$periods'" }
    set out {}
    for {set n 1} {$n <= $periods} {incr n} {
        lappend out [power::supply_w $times $current $vdd $t0 [expr {$t0 + $n * $tref}]]
    }
    return $out
}

# Whether the window was that of a locked loop. PPM: the window's mean frequency error
# (lock_ppm_window); PPM_MAX its bound; CODES: the logic's static codes at the core's pins, a list
# of {name t got want} (a sample GOT of the code NAME at time T against the preset's WANT; a code
# reads as a number, within 0.1 of a whole one: loopdeck::code_departures, benches/lib/loopdeck.tcl,
# which the loop bench's check takes too). Returns "" when the window is locked, and else
# what is not, naming the figure or the code; fails on a PPM, bound or sample that is no number.
proc power::lock_failure {ppm ppm_max codes} {
    foreach {name v} [list lock_ppm_window $ppm bound $ppm_max] {
        if {![string is double -strict $v]} { return -code error "power: $name is not a number: '$v'" }
    }
    if {$ppm_max <= 0} { return -code error "power: the bound on lock_ppm_window must be above 0, not $ppm_max" }
    set said {}
    if {$ppm < 0 || $ppm > $ppm_max} {
        lappend said "lock_ppm_window [format %.2f $ppm] is beyond the [format %g $ppm_max] ppm of a locked window"
    }
    lappend said {*}[loopdeck::code_departures $codes]
    return [join $said "; "]
}
