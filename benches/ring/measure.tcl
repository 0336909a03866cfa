# Measurements of the ring bench (benches/ring.tcl): frequency from the rising crossings of a
# waveform, the tuning figures of the band curves, and their checks. Every proc returns an error
# (never a guess) when its input is missing, garbled or too short. Tests: benches/ring/test_measure.tcl.

namespace eval ring {}

# Reads a two-column waveform written by ngspice's wrdata (set wr_singlescale): time value per
# line. Returns a flat list {t0 v0 t1 v1 ...}. Fails on a missing or empty file, on a line whose
# fields are not two numbers, and on time that does not increase.
proc ring::read_wave {path} {
    if {![file exists $path]} { return -code error "no waveform file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set out {}
    set last ""
    set n 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] ||
                ![string is double -strict [lindex $words 1]]} {
            return -code error "garbled line in $path: '$line'"
        }
        lassign $words t v
        if {$last ne "" && $t <= $last} {
            # ngspice repeats a time point at a breakpoint; a step back is garbled.
            if {$t < $last} { return -code error "time steps back in $path at $t" }
            continue
        }
        lappend out $t $v
        set last $t
        incr n
    }
    if {$n < 2} { return -code error "waveform $path holds fewer than two points" }
    return $out
}

# Times at which the waveform rises through level, by linear interpolation between the two
# samples that straddle it. A sample exactly at the level counts once, as the sample after it.
proc ring::rising_crossings {wave level} {
    set out {}
    set pt ""
    foreach {t v} $wave {
        if {$pt ne "" && $pv < $level && $v >= $level} {
            lappend out [expr {$pt + ($level - $pv) / ($v - $pv) * ($t - $pt)}]
        }
        set pt $t
        set pv $v
    }
    return $out
}

# Frequency in Hz from the rising crossings later than t_skip: (n - 1) periods over the time from
# the first to the last of them. Fails when fewer than need crossings are left.
proc ring::frequency {crossings t_skip need} {
    set kept {}
    foreach c $crossings { if {$c > $t_skip} { lappend kept $c } }
    if {[llength $kept] < $need} {
        return -code error "[llength $kept] rising crossings after [format %.3g $t_skip] s, $need needed"
    }
    return [expr {([llength $kept] - 1) / ([lindex $kept end] - [lindex $kept 0])}]
}

# Frequency in Hz of a ring started from initial conditions: ring::frequency over the crossings
# left after the first n_skip (its start-up periods, shorter than the settled one) and later than
# t_skip (the slow tail of its bias). Fails when fewer than need crossings are left.
proc ring::settled_frequency {crossings t_skip n_skip need} {
    if {![string is integer -strict $n_skip] || $n_skip < 0} { return -code error "n_skip is not a count: '$n_skip'" }
    if {[llength $crossings] <= $n_skip} {
        return -code error "[llength $crossings] rising crossings, the first $n_skip skipped, $need needed"
    }
    return [ring::frequency [lrange $crossings $n_skip end] $t_skip $need]
}

# The band-overlap figure of the specification's band_overlap row. curves is a dict band ->
# {f_bottom f_top} (frequencies at the bottom and top of the control window), for bands
# 0..n-1. For each pair k, k+1: (f_top(k) - f_bottom(k+1)) / min(span(k), span(k+1)) in percent,
# where span = f_top - f_bottom; a gap is negative. Returns {least_pct k}: the least over the
# pairs and the lower band of the pair that set it (the first such pair on a tie). Fails on fewer
# than two bands, a missing band, or a span that is not positive (a band that does not tune up).
proc ring::overlap {curves} {
    set bands [lsort -integer [dict keys $curves]]
    if {[llength $bands] < 2} { return -code error "overlap needs at least two bands" }
    for {set k 0} {$k < [llength $bands]} {incr k} {
        if {[lindex $bands $k] != $k} { return -code error "band $k is missing from the curves" }
    }
    set least ""
    set at ""
    for {set k 0} {$k < [llength $bands] - 1} {incr k} {
        lassign [dict get $curves $k] b0 t0
        lassign [dict get $curves [expr {$k + 1}]] b1 t1
        set s0 [expr {$t0 - $b0}]
        set s1 [expr {$t1 - $b1}]
        if {$s0 <= 0 || $s1 <= 0} {
            return -code error "band [expr {$s0 <= 0 ? $k : $k + 1}] does not rise over the window"
        }
        set pct [expr {100.0 * ($t0 - $b1) / min($s0, $s1)}]
        if {$least eq "" || $pct < $least} {
            set least $pct
            set at $k
        }
    }
    return [list $least $at]
}

# Gain at the middle of a tuning curve. points is a list of {vctrl f} pairs, ascending in vctrl,
# equally spaced, at least three: of an odd count, the central difference over the two points next
# to the middle one; of an even count, the difference over the two middle points (both centred on
# the middle of the window). Returns f units per volt.
proc ring::mid_gain {points} {
    set n [llength $points]
    if {$n < 3} { return -code error "mid_gain needs at least three points, got $n" }
    set m [expr {$n / 2}]
    set lo [expr {$m - 1}]
    set hi [expr {$n % 2 == 1 ? $m + 1 : $m}]
    lassign [lindex $points $lo] v0 f0
    lassign [lindex $points $hi] v1 f1
    if {$v1 <= $v0} { return -code error "control voltages are not ascending" }
    return [expr {($f1 - $f0) / ($v1 - $v0)}]
}

# Least slope between adjacent points of a tuning curve (same form as mid_gain): negative when
# the curve falls anywhere, which a monotonic ring never does.
proc ring::least_slope {points} {
    if {[llength $points] < 2} { return -code error "least_slope needs two points" }
    set least ""
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] v0 f0
        lassign [lindex $points [expr {$i + 1}]] v1 f1
        if {$v1 <= $v0} { return -code error "control voltages are not ascending" }
        set s [expr {($f1 - $f0) / ($v1 - $v0)}]
        if {$least eq "" || $s < $least} { set least $s }
    }
    return $least
}
