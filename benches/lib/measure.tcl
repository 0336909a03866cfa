# Loop measurements: waveforms written by ngspice's wrdata, edge times, the frequency error that
# sets loop.lock_ppm, the output phase and its sideband that sets loop.ref_spur_dbc, and the phase
# at the PFD (the specification, section 2, rows lock_tt, lock_all and ref_spur).
#
# Units: times in seconds, frequencies in hertz, phase in radians unless a name says otherwise.
# Every proc raises an error on a missing, short or garbled input; none returns 0 or an empty
# result in place of a figure it could not compute.
#
# Usage: source benches/lib/measure.tcl, then call measure::PROC. Tests: tests/test_measure.tcl.

namespace eval measure {
    namespace export read_wrdata crossings lock_ppm edge_phase sideband_dbc pfd_phase
    # Least number of whole offset periods that sideband_dbc accepts in its window.
    variable min_periods 8
    # The level that sideband_dbc reports for a phase tone of zero amplitude, in dBc.
    variable floor_dbc -300.0
}

# ---------------------------------------------------------------------------------------------
# Input checks shared by the procs.

# A decimal number as ngspice writes it (no hex, no nan, no inf), finite as a double.
proc measure::is_number {s} {
    if {![string is double -strict $s]} { return 0 }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} { return 0 }
    set v [expr {double($s)}]
    return [expr {$v == $v && abs($v) < 1.0e300}]
}

# Raise an error unless $value is a finite number; $what names it in the message.
proc measure::need_number {what value} {
    if {![is_number $value]} {
        return -code error "measure: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Raise an error unless $value is a finite number above zero.
proc measure::need_positive {what value} {
    set v [need_number $what $value]
    if {$v <= 0.0} { return -code error "measure: $what must be above zero, got $value" }
    return $v
}

# Raise an error unless $list is a list of numbers in ascending order (equal neighbours refused
# when $strict is 1). Returns the list as doubles.
proc measure::need_ascending {what list {strict 1}} {
    if {[catch {llength $list}]} { return -code error "measure: $what is not a list" }
    set out {}
    set prev {}
    set i 0
    foreach x $list {
        set v [need_number "$what element $i" $x]
        if {$prev ne "" && ($v < $prev || ($strict && $v == $prev))} {
            return -code error "measure: $what is not in ascending order at element $i ($prev then $v)"
        }
        lappend out $v
        set prev $v
        incr i
    }
    return $out
}

# Raise an error unless tstart < tstop; returns {tstart tstop} as doubles.
proc measure::need_window {tstart tstop} {
    set a [need_number tstart $tstart]
    set b [need_number tstop $tstop]
    if {$b <= $a} { return -code error "measure: empty window: tstop $tstop is not after tstart $tstart" }
    return [list $a $b]
}

# The elements of the ascending list $edges within [a, b], both ends included.
proc measure::in_window {edges a b} {
    set out {}
    foreach t $edges {
        if {$t < $a} continue
        if {$t > $b} break
        lappend out $t
    }
    return $out
}

# ---------------------------------------------------------------------------------------------

# measure::read_wrdata path
#   Reads a file written by ngspice's `wrdata FILE v(a) v(b) ...` of a transient analysis with
#   `set wr_singlescale` and `set wr_vecnames`: one header line of names, the first of which is
#   "time", then one row per time point holding the time and one value per vector, separated by
#   white space. Returns a dict of name -> list of values; the time column is under "time".
#   Errors: a missing or unreadable file; an empty file or one with no data rows; a first line
#   that holds numbers (no header: wr_vecnames not set); a first column not named time (not a
#   transient); "time" named again (one time column per vector: wr_singlescale not set); a name
#   given twice; a row whose number of fields differs from the header's; a field that is not a
#   finite decimal number; a time that goes backwards.
proc measure::read_wrdata {path} {
    if {![file exists $path]} { return -code error "measure: no wrdata file '$path'" }
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "measure: wrdata file '$path' is not a readable file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    set row 0
    set names {}
    # Header: the first line that is not blank.
    while {$row < [llength $lines]} {
        set line [string trim [lindex $lines $row]]
        incr row
        if {$line ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $names] == 0} { return -code error "measure: wrdata file '$path' is empty" }
    if {[is_number [lindex $names 0]]} {
        return -code error "measure: wrdata file '$path' has no header line of names\
            (the bench must `set wr_vecnames` and `set wr_singlescale`)"
    }
    if {[lindex $names 0] ne "time"} {
        return -code error "measure: wrdata file '$path' starts with column '[lindex $names 0]',\
            not 'time' (not a transient analysis)"
    }
    if {[llength $names] < 2} {
        return -code error "measure: wrdata file '$path' holds a time column and no vector"
    }
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            if {$name eq "time"} {
                return -code error "measure: wrdata file '$path' has a time column before each\
                    vector (the bench must `set wr_singlescale`)"
            }
            return -code error "measure: wrdata file '$path' names '$name' twice"
        }
        dict set seen $name 1
    }
    set ncol [llength $names]
    set first $row
    set body [join [lrange $lines $row end] \n]
    # One scan of the whole body for characters that no decimal number holds (this also keeps
    # each line a plain Tcl list), and one for exponents beyond a double's range.
    if {[regexp -indices {[^-0-9eE.+ \t\r\n]} $body where]
            || [regexp -indices {[0-9.][eE]\+?0*([3-9][0-9][0-9]|[1-9][0-9][0-9][0-9]+)} $body where]} {
        set at [lindex $where 0]
        set line [expr {$first + 1 + [regexp -all {\n} [string range $body 0 $at]]}]
        # The field that holds the match, and its column.
        set start [expr {[string last \n $body $at] + 1}]
        set head [string range $body $start $at]
        regexp {^\S*} [string range $body [expr {$at + 1}] end] tail
        set fields [regexp -all -inline {\S+} $head]
        set bad [lindex $fields end]$tail
        set column [lindex $names [expr {[llength $fields] - 1}]]
        return -code error "measure: wrdata file '$path' line $line column '$column' is not a\
            number: '$bad'"
    }
    for {set c 0} {$c < $ncol} {incr c} { set col($c) {} }
    set nrows 0
    set tprev -Inf
    set lineno $first
    foreach line [lrange $lines $row end] {
        incr lineno
        set n [llength $line]
        if {$n == 0} continue
        if {$n != $ncol} {
            return -code error "measure: wrdata file '$path' line $lineno has $n fields, the\
                header names $ncol"
        }
        set c 0
        foreach x $line {
            if {![string is double -strict $x]} {
                return -code error "measure: wrdata file '$path' line $lineno column\
                    '[lindex $names $c]' is not a number: '$x'"
            }
            lappend col($c) $x
            incr c
        }
        set t [lindex $line 0]
        if {$t < $tprev} {
            return -code error "measure: wrdata file '$path' line $lineno: time $t is before\
                the previous row's $tprev"
        }
        set tprev $t
        incr nrows
    }
    if {$nrows == 0} { return -code error "measure: wrdata file '$path' has a header and no data rows" }
    set out [dict create]
    set c 0
    foreach name $names {
        dict set out $name $col($c)
        incr c
    }
    return $out
}

# measure::crossings times values level edge
#   The times at which the waveform (times, values) crosses `level` on rising edges (edge =
#   rise: a sample below level followed by one at or above it) or on falling edges (edge =
#   fall: a sample above level followed by one at or below it), each time linearly
#   interpolated between the two samples. Times in seconds, values and level in the waveform's
#   unit. Returns the list in ascending order; a waveform that never crosses gives an empty
#   list. Errors: lists of unequal length or of fewer than 2 samples, a non-number, times that
#   go backwards, an edge word other than rise or fall.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        return -code error "measure: edge must be rise or fall, got '$edge'"
    }
    set lv [need_number level $level]
    if {[catch {llength $times} nt] || [catch {llength $values} nv]} {
        return -code error "measure: times and values must be lists"
    }
    if {$nt != $nv} {
        return -code error "measure: crossings: $nt times and $nv values (lengths differ)"
    }
    if {$nt < 2} { return -code error "measure: crossings needs at least 2 samples, got $nt" }
    # Checks inline, as the waveform may hold a million samples: each time and value a number
    # (not NaN, not infinite), times never going backwards.
    set out {}
    set t0 {}
    set i 0
    foreach t1 $times v1 $values {
        if {![string is double -strict $t1] || ![string is double -strict $v1]
                || $t1 != $t1 || $v1 != $v1 || abs($t1) > 1e300 || abs($v1) > 1e300} {
            return -code error "measure: crossings: sample $i is not a number: time '$t1' value '$v1'"
        }
        if {$t0 ne ""} {
            if {$t1 < $t0} {
                return -code error "measure: crossings: time of sample $i ($t1) is before the previous ($t0)"
            }
            if {$edge eq "rise" ? ($v0 < $lv && $v1 >= $lv) : ($v0 > $lv && $v1 <= $lv)} {
                lappend out [expr {$t0 + ($lv - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        set t0 $t1
        set v0 $v1
        incr i
    }
    return $out
}

# measure::lock_ppm edges tstart tstop f_target
#   The absolute mean frequency error, in ppm, of a clock whose rising-edge times (s, ascending)
#   are `edges`: with the n edges that lie within [tstart, tstop] (s, ends included), from the
#   first to the last, f = (n - 1) / (t_last - t_first), and the result is
#   |f / f_target - 1| * 1e6, f_target in Hz. This is the specification's loop.lock_ppm over the
#   window the bench passes (the last 64 reference periods of the run). Errors: fewer than 3
#   edges in the window, edges out of order, f_target not above zero, tstop not after tstart.
proc measure::lock_ppm {edges tstart tstop f_target} {
    lassign [need_window $tstart $tstop] a b
    set ft [need_positive f_target $f_target]
    set es [in_window [need_ascending edges $edges] $a $b]
    set n [llength $es]
    if {$n < 3} {
        return -code error "measure: lock_ppm needs at least 3 rising edges in \[$tstart, $tstop\], found $n"
    }
    set f [expr {($n - 1) / ([lindex $es end] - [lindex $es 0])}]
    return [expr {abs($f / $ft - 1.0) * 1.0e6}]
}

# measure::edge_phase edges f_target tstart tstop ?fit?
#   The timing error of each rising edge within [tstart, tstop] against an ideal clock at
#   f_target (Hz): with the edges t_0 .. t_(n-1) in the window, e_i = t_i - (t_0 + i / f_target),
#   then the least-squares fit removed: fit = phase (default) removes the mean of e (the ideal
#   clock's phase is fitted, its frequency is f_target); fit = frequency removes the
#   least-squares line e = a + b * t (phase and frequency both fitted, so a clock that runs at
#   f_target * (1 + d) shows no ramp). Returns a list of {t_i e_i}, seconds and seconds. The
#   index i counts edges, so a missing or extra edge shows as a step of one period.
#   Errors: fewer than 3 edges in the window, edges out of order, f_target not above zero,
#   tstop not after tstart, a fit word other than phase or frequency.
proc measure::edge_phase {edges f_target tstart tstop {fit phase}} {
    if {$fit ni {phase frequency}} {
        return -code error "measure: edge_phase fit must be phase or frequency, got '$fit'"
    }
    lassign [need_window $tstart $tstop] a b
    set ft [need_positive f_target $f_target]
    set es [in_window [need_ascending edges $edges] $a $b]
    set n [llength $es]
    if {$n < 3} {
        return -code error "measure: edge_phase needs at least 3 rising edges in \[$tstart, $tstop\], found $n"
    }
    set es [raw_error $es $ft]
    set ws [lrepeat $n 1.0]
    set res [detrend $es $ws [expr {$fit eq "frequency"}]]
    set out {}
    foreach {t e} $res { lappend out [list $t $e] }
    return $out
}

# e_i = t_i - (t_0 + i / f) for the ascending edges ts; returns a flat list t_i e_i ...
proc measure::raw_error {ts f} {
    set t0 [lindex $ts 0]
    set out {}
    set i 0
    foreach t $ts {
        lappend out $t [expr {($t - $t0) - $i / $f}]
        incr i
    }
    return $out
}

# Weighted least-squares removal from the flat list t_i e_i ... with weights ws: of the mean
# (linear 0) or of the line a + b * (t - tm) (linear 1). Returns the flat list t_i r_i ...
proc measure::detrend {te ws linear} {
    set sw 0.0; set st 0.0; set se 0.0
    foreach {t e} $te w $ws {
        set sw [expr {$sw + $w}]
        set st [expr {$st + $w * $t}]
        set se [expr {$se + $w * $e}]
    }
    set tm [expr {$st / $sw}]
    set em [expr {$se / $sw}]
    set slope 0.0
    if {$linear} {
        set stt 0.0; set ste 0.0
        foreach {t e} $te w $ws {
            set dt [expr {$t - $tm}]
            set stt [expr {$stt + $w * $dt * $dt}]
            set ste [expr {$ste + $w * $dt * ($e - $em)}]
        }
        if {$stt <= 0.0} { return -code error "measure: edges span no time, no line can be fitted" }
        set slope [expr {$ste / $stt}]
    }
    set out {}
    foreach {t e} $te {
        lappend out $t [expr {$e - $em - $slope * ($t - $tm)}]
    }
    return $out
}

# e at time t, linearly interpolated (or extrapolated from the two outermost points) in the
# flat list te = t_i e_i ... of at least 2 points in ascending t.
proc measure::interp {te t} {
    set n [expr {[llength $te] / 2}]
    set k 1
    while {$k < $n - 1 && [lindex $te [expr {2 * $k}]] < $t} { incr k }
    set ta [lindex $te [expr {2 * $k - 2}]]
    set ea [lindex $te [expr {2 * $k - 1}]]
    set tb [lindex $te [expr {2 * $k}]]
    set eb [lindex $te [expr {2 * $k + 1}]]
    return [expr {$ea + ($eb - $ea) * ($t - $ta) / ($tb - $ta)}]
}

# Removes from the flat list te = t_i e_i ... the line through e at times wa and wb, then the
# weighted mean (weights ws). Returns the flat list t_i r_i ...
proc measure::detrend_ends {te ws wa wb} {
    set ea [interp $te $wa]
    set eb [interp $te $wb]
    set slope [expr {($eb - $ea) / ($wb - $wa)}]
    set flat {}
    foreach {t e} $te { lappend flat $t [expr {$e - $ea - $slope * ($t - $wa)}] }
    return [detrend $flat $ws 0]
}

# measure::sideband_dbc edges f_target f_offset tstart tstop
#   The single sideband at f_offset (Hz) from the carrier of a clock whose rising-edge times
#   (s, ascending) are `edges`, in dBc, from its phase modulation (narrow-band FM): this is the
#   specification's loop.ref_spur_dbc with f_offset = the reference frequency.
#   - Window: the largest whole number M of f_offset periods that fits in [tstart, tstop] is
#     kept, and the window is trimmed at its start: [tstop - M / f_offset, tstop]. M must be at
#     least measure::min_periods (8). The window of 64 reference periods that the loop bench
#     passes holds exactly 64 periods of the reference and 8 of the 31.25 MHz pattern of channel
#     16+1/8, so neither leaks into the other.
#   - Phase: e_i = t_i - (t_0 + i / f_target) over the edges whose cells (below) meet the window,
#     with a linear trend removed, so that both the phase and the frequency of the ideal clock are
#     fitted and a clock off f_target by a constant frequency gives no sideband; then
#     phi_i = 2 pi f_target e_i. The trend is the line through e at the two ends of the window
#     (e linearly interpolated between the edges there): its slope is the mean frequency error
#     over the window, as lock_ppm defines it, and a tone that fits the window a whole number of
#     times has equal values at both ends, so it neither moves the line nor leaks through it. (A
#     least-squares line would take a share of every tone that is slow against the window, such
#     as the 31.25 MHz pattern of channel 16+1/8, and put it into the sideband.) The weighted
#     mean is removed as well.
#   - DFT: the edges are non-uniform samples of the phase, so the sum uses the edge times
#     themselves, each weighted by its cell (from half-way to the previous edge to half-way to
#     the next, clipped to the window; the outermost edges extend by half their one spacing):
#     X = 2 / W * sum_i w_i phi_i exp(-j 2 pi f_offset t_i), W = sum_i w_i. A phase tone
#     A cos(2 pi f_offset t + theta) gives |X| = A; the sideband is 20 log10(|X| / 2) dBc.
#     A rectangular window leaks a tone that does not fit it a whole number of times, k bins of
#     1 / window away, by about 1 / (pi k) of its amplitude; that is why fewer than 8 periods are
#     refused. A tone of exactly zero gives measure::floor_dbc (-300 dBc).
#   Errors: f_target or f_offset not above zero, f_offset at or above f_target / 2 (the edges
#   cannot sample it), fewer than M >= 8 periods in the window, fewer than 3 edges in it, a gap
#   between edges longer than half an f_offset period, edges that leave more than one edge
#   spacing of the window uncovered at either end, edges out of order.
proc measure::sideband_dbc {edges f_target f_offset tstart tstop} {
    variable min_periods
    variable floor_dbc
    lassign [need_window $tstart $tstop] a b
    set ft [need_positive f_target $f_target]
    set fo [need_positive f_offset $f_offset]
    if {$fo >= $ft / 2.0} {
        return -code error "measure: f_offset $f_offset is not below half of f_target $f_target"
    }
    set es [need_ascending edges $edges]
    # Whole periods of f_offset in the window; the small allowance keeps a window of exactly M
    # periods, written with rounding, at M.
    set m [expr {int(floor(($b - $a) * $fo + 1.0e-6))}]
    if {$m < $min_periods} {
        return -code error "measure: sideband_dbc needs at least $min_periods periods of\
            f_offset in the window, \[$tstart, $tstop\] holds $m"
    }
    set wa [expr {$b - $m / $fo}]
    set wb $b
    # Cells: edge k covers [(t_(k-1) + t_k) / 2, (t_k + t_(k+1)) / 2].
    set n [llength $es]
    if {$n < 3} { return -code error "measure: sideband_dbc needs at least 3 edges, found $n" }
    set sel {}
    set ws {}
    set covered_lo {}
    set covered_hi {}
    for {set k 0} {$k < $n} {incr k} {
        set t [lindex $es $k]
        if {$k > 0} {
            set lo [expr {($t + [lindex $es [expr {$k - 1}]]) / 2.0}]
        } else {
            set lo [expr {$t - ([lindex $es 1] - $t) / 2.0}]
        }
        if {$k < $n - 1} {
            set hi [expr {($t + [lindex $es [expr {$k + 1}]]) / 2.0}]
        } else {
            set hi [expr {$t + ($t - [lindex $es [expr {$k - 1}]]) / 2.0}]
        }
        if {$hi <= $wa} continue
        if {$lo >= $wb} break
        if {$covered_lo eq ""} { set covered_lo $lo }
        set covered_hi $hi
        set lo [expr {max($lo, $wa)}]
        set hi [expr {min($hi, $wb)}]
        lappend sel $t
        lappend ws [expr {$hi - $lo}]
    }
    set ns [llength $sel]
    if {$ns < 3} {
        return -code error "measure: sideband_dbc needs at least 3 edges in \[$wa, $wb\], found $ns"
    }
    set gap 0.0
    for {set k 1} {$k < $ns} {incr k} {
        set gap [expr {max($gap, [lindex $sel $k] - [lindex $sel [expr {$k - 1}]])}]
    }
    if {$gap > 0.5 / $fo} {
        return -code error "measure: sideband_dbc: a gap of $gap s between edges is longer than\
            half a period of f_offset"
    }
    if {$covered_lo - $wa > $gap || $wb - $covered_hi > $gap} {
        return -code error "measure: sideband_dbc: the edges do not cover the window \[$wa, $wb\]\
            (they cover \[$covered_lo, $covered_hi\])"
    }
    set res [detrend_ends [raw_error $sel $ft] $ws $wa $wb]
    set pi2 [expr {2.0 * acos(-1.0)}]
    set w [expr {$pi2 * $fo}]
    set re 0.0
    set im 0.0
    set sw 0.0
    foreach {t e} $res wt $ws {
        set phi [expr {$pi2 * $ft * $e}]
        # Phase of the DFT kernel taken from t - wa, which keeps its argument small.
        set arg [expr {$w * ($t - $wa)}]
        set re [expr {$re + $wt * $phi * cos($arg)}]
        set im [expr {$im - $wt * $phi * sin($arg)}]
        set sw [expr {$sw + $wt}]
    }
    set amp [expr {2.0 / $sw * hypot($re, $im)}]
    if {$amp <= 0.0} { return $floor_dbc }
    return [expr {max($floor_dbc, 20.0 * log10($amp / 2.0))}]
}

# measure::pfd_phase ref_edges phi0_edges
#   For each rising edge t_ref of the reference (s, ascending), the interval t_ref - t_phi0 to
#   the latest rising edge t_phi0 of the divider's phi0 output at or before it (s, ascending).
#   Returns a list of {t_ref interval_s}; every interval is at least 0 and below the phi0 edge
#   spacing that contains t_ref. Used for the bench's phase0_ps and the lock plot.
#   Errors: a reference edge with no phi0 edge at or before it (the caller passes only the
#   reference edges after the first phi0 edge), an empty list, edges out of order.
proc measure::pfd_phase {ref_edges phi0_edges} {
    set rs [need_ascending ref_edges $ref_edges]
    set ps [need_ascending phi0_edges $phi0_edges]
    if {[llength $rs] == 0} { return -code error "measure: pfd_phase: no reference edges" }
    if {[llength $ps] == 0} { return -code error "measure: pfd_phase: no phi0 edges" }
    set out {}
    set j 0
    set np [llength $ps]
    foreach tr $rs {
        while {$j < $np && [lindex $ps $j] <= $tr} { incr j }
        if {$j == 0} {
            return -code error "measure: pfd_phase: reference edge at $tr s has no phi0 edge before it"
        }
        lappend out [list $tr [expr {$tr - [lindex $ps [expr {$j - 1}]]}]]
    }
    return $out
}

# measure::frac_sideband_dbc edges f_target frac f_ref tstart tstop
#   The fractional sideband of a clock at channel frac = N + F (f_target = frac x f_ref): the
#   single sideband at F x f_ref from the carrier, in dBc, as sideband_dbc measures it (its
#   window, trend and DFT, its errors). At channel 16+1/8 that is 31.25 MHz, the period of the
#   8-cycle pattern of the residue; the loop bench's 64-period window holds 8 of its periods.
#   Errors (besides sideband_dbc's): frac not a number, an integer channel (F = 0: no fractional
#   sideband), f_target not frac x f_ref within 1e-9.
proc measure::frac_sideband_dbc {edges f_target frac f_ref tstart tstop} {
    set fr [need_positive frac $frac]
    set fref [need_positive f_ref $f_ref]
    set ft [need_positive f_target $f_target]
    set part [expr {$fr - floor($fr)}]
    if {$part < 1e-9 || $part > 1.0 - 1e-9} {
        return -code error "measure: frac_sideband_dbc: channel $frac is an integer: no fractional sideband"
    }
    if {abs($ft / ($fr * $fref) - 1.0) > 1e-9} {
        return -code error "measure: frac_sideband_dbc: f_target $f_target is not $frac x $f_ref"
    }
    return [sideband_dbc $edges $ft [expr {$part * $fref}] $tstart $tstop]
}
