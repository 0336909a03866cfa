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
