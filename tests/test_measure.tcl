# Tests of benches/lib/measure.tcl: each proc against signals of known answer, tight enough to
# catch a factor of 2, a swapped edge or a swapped sign, and missing or garbled inputs, which must
# raise an error. Run: tclsh tests/test_measure.tcl (from any folder). The last line printed is
# "N passed, M failed"; the exit code is non-zero on any failure. Input files are written to a
# temporary folder, removed at the end; the ngspice deck that makes real wrdata files is
# tests/cases/measure/wrdata_layouts.cir (ngspice must be on PATH: without it those tests fail).

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    test_measure.[pid]]
file delete -force $tmp
file mkdir $tmp

# Write text to a file in the temporary folder; return its path.
proc put {name text} {
    set path [file join $::tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# 1 when |a - b| <= tol, else a message with both values (so a failure shows the numbers).
proc near {a b tol} {
    if {abs($a - $b) <= $tol} { return 1 }
    return "got $a, expected $b within $tol"
}

# 1 when every element of list a is within tol of list b, element by element.
proc all_near {a b tol} {
    if {[llength $a] != [llength $b]} { return "lengths [llength $a] and [llength $b]: $a vs $b" }
    foreach x $a y $b {
        if {abs($x - $y) > $tol} { return "got {$a}, expected {$b} within $tol" }
    }
    return 1
}

set pi [expr {acos(-1.0)}]

# Rising edges of a clock at f (Hz) from t0 to t1 (s) whose phase is modulated by tones, each
# {amplitude_rad frequency_hz phase_rad}: edge k at k/f + sum(A cos(2 pi fm k/f + th)) / (2 pi f).
# A positive phase makes an edge late here; the sideband does not depend on that sign.
proc clock_edges {f t0 t1 {tones {}}} {
    set out {}
    set k0 [expr {int(ceil($t0 * $f))}]
    set k1 [expr {int(floor($t1 * $f))}]
    for {set k $k0} {$k <= $k1} {incr k} {
        set t [expr {$k / $f}]
        set d 0.0
        foreach tone $tones {
            lassign $tone a fm th
            set d [expr {$d + $a * cos(2.0 * $::pi * $fm * $t + $th)}]
        }
        lappend out [expr {$t + $d / (2.0 * $::pi * $f)}]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# read_wrdata

test read-1 {single scale with names: columns by name, values as written} -body {
    set d [measure::read_wrdata [put ok.txt \
        " time                v(a)                v(b)               \n\
          0.000000000000e+00  1.000000000000e+00  2.000000000000e+00 \n\
          1.000000000000e-09  1.500000000000e+00 -2.500000000000e-03 \n"]]
    list [lsort [dict keys $d]] [all_near [dict get $d time] {0 1e-9} 1e-24] \
        [all_near [dict get $d v(a)] {1 1.5} 1e-15] [all_near [dict get $d v(b)] {2 -2.5e-3} 1e-15]
} -result {{time v(a) v(b)} 1 1 1}

test read-2 {a real ngspice file (wr_singlescale, wr_vecnames): v(b) is half of v(a)} -body {
    file copy -force [file join $here cases measure wrdata_layouts.cir] $tmp
    set rc [catch {exec sh -c "cd '$tmp' && ngspice -b wrdata_layouts.cir > ngspice.log 2>&1"} msg]
    if {$rc} { error "ngspice failed: $msg" }
    set d [measure::read_wrdata [file join $tmp singlescale.txt]]
    set worst 0.0
    foreach t [dict get $d time] a [dict get $d v(a)] b [dict get $d v(b)] {
        set worst [expr {max($worst, abs($b - $a / 2.0), abs($a - sin(2 * $pi * 1e6 * $t)))}]
    }
    list [lsort [dict keys $d]] [expr {[llength [dict get $d time]] > 100}] [expr {$worst < 1e-6}] \
        [near [lindex [dict get $d time] end] 2e-6 1e-15]
} -result {{time v(a) v(b)} 1 1 1}

test read-3 {ngspice's default layout (a time column before each vector) is refused} -body {
    measure::read_wrdata [file join $tmp perscale.txt]
} -returnCodes error -match glob -result {*time column before each vector*wr_singlescale*}

test read-4 {a file with no header line (wr_vecnames not set) is refused} -body {
    measure::read_wrdata [file join $tmp perscale_nonames.txt]
} -returnCodes error -match glob -result {*no header line*wr_vecnames*}

test read-5 {a missing file fails} -body {
    measure::read_wrdata [file join $tmp no_such_file.txt]
} -returnCodes error -match glob -result {*no wrdata file*}

test read-6 {an empty file fails} -body {
    measure::read_wrdata [put empty.txt ""]
} -returnCodes error -match glob -result {*is empty*}

test read-7 {a file of blank lines fails} -body {
    measure::read_wrdata [put blank.txt "\n  \n\t\n"]
} -returnCodes error -match glob -result {*is empty*}

test read-8 {a header with no data rows fails} -body {
    measure::read_wrdata [put header_only.txt " time  v(a) \n\n"]
} -returnCodes error -match glob -result {*no data rows*}

test read-9 {a short row fails, naming its line} -body {
    measure::read_wrdata [put short.txt "time v(a) v(b)\n0 1 2\n1e-9 1\n"]
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header names 3*}

test read-10 {a long row fails} -body {
    measure::read_wrdata [put long.txt "time v(a)\n0 1\n1e-9 1 2\n"]
} -returnCodes error -match glob -result {*line 3 has 3 fields*}

test read-11 {a word in place of a number fails} -body {
    measure::read_wrdata [put word.txt "time v(a)\n0 1\n1e-9 abc\n"]
} -returnCodes error -match glob -result {*line 3 column 'v(a)' is not a number: 'abc'*}

test read-12 {nan, inf and hexadecimal are not numbers here} -body {
    set out {}
    foreach bad {nan -inf 0x10 1e400 1.0e} {
        lappend out [catch {measure::read_wrdata [put bad.txt "time v(a)\n0 1\n1e-9 $bad\n"]}]
    }
    set out
} -result {1 1 1 1 1}

test read-13 {a time that goes backwards fails} -body {
    measure::read_wrdata [put back.txt "time v(a)\n0 1\n2e-9 1\n1e-9 1\n"]
} -returnCodes error -match glob -result {*line 4: time 1e-*9 is before*}

test read-14 {a first column other than time (not a transient) fails} -body {
    measure::read_wrdata [put freq.txt "frequency v(a)\n1 2\n"]
} -returnCodes error -match glob -result {*starts with column 'frequency'*}

test read-15 {a name given twice fails} -body {
    measure::read_wrdata [put twice.txt "time v(a) v(a)\n0 1 2\n"]
} -returnCodes error -match glob -result {*names 'v(a)' twice*}

test read-16 {a time column and no vector fails} -body {
    measure::read_wrdata [put timeonly.txt "time\n0\n1\n"]
} -returnCodes error -match glob -result {*no vector*}

test read-17 {a folder in place of a file fails} -body {
    measure::read_wrdata $tmp
} -returnCodes error -match glob -result {*not a readable file*}

# ---------------------------------------------------------------------------------------------
# crossings

# An asymmetric wave: a slow ramp up over 4 samples, a drop in one, then up again.
set asym_t {0 1 2 3 4 5 6 7 8}
set asym_v {0 0.25 0.5 0.75 1.0 0.0 0.25 0.5 0.75}

test cross-1 {rising crossings of an asymmetric wave at 0.6} -body {
    all_near [measure::crossings $asym_t $asym_v 0.6 rise] {2.4 7.4} 1e-12
} -result 1

test cross-2 {falling crossings of the same wave at 0.6 are different times} -body {
    all_near [measure::crossings $asym_t $asym_v 0.6 fall] {4.4} 1e-12
} -result 1

test cross-3 {the level moves the times the right way (0.3)} -body {
    list [all_near [measure::crossings $asym_t $asym_v 0.3 rise] {1.2 6.2} 1e-12] \
        [all_near [measure::crossings $asym_t $asym_v 0.3 fall] {4.7} 1e-12]
} -result {1 1}

test cross-4 {sine at 0.5: rising at 1/12 and falling at 5/12 of each period} -body {
    set ts {}; set vs {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-9 / 1000.0}]
        lappend ts $t
        lappend vs [expr {sin(2 * $pi * 1e9 * $t)}]
    }
    list [all_near [measure::crossings $ts $vs 0.5 rise] {0.0833333e-9 1.0833333e-9 2.0833333e-9} 1e-15] \
        [all_near [measure::crossings $ts $vs 0.5 fall] {0.4166667e-9 1.4166667e-9 2.4166667e-9} 1e-15]
} -result {1 1}

test cross-5 {a sample exactly at the level counts once, at its time} -body {
    list [measure::crossings {0 1 2 3} {0 0.5 0.5 1} 0.5 rise] \
        [measure::crossings {0 1 2} {1 0.5 0} 0.5 fall] [measure::crossings {0 1 2} {1 0.5 0} 0.5 rise]
} -result {1.0 1.0 {}}

test cross-6 {a wave that never crosses gives no times} -body {
    measure::crossings {0 1 2} {0 0.1 0.2} 0.5 rise
} -result {}

test cross-7 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times and 2 values*}

test cross-8 {an edge word other than rise or fall fails} -body {
    list [catch {measure::crossings {0 1} {0 1} 0.5 up} m1] [catch {measure::crossings {0 1} {0 1} 0.5 Rise} m2] $m1
} -match glob -result {1 1 *edge must be rise or fall*}

test cross-9 {a non-number value, a bad level and times out of order fail} -body {
    list [catch {measure::crossings {0 1 2} {0 x 1} 0.5 rise}] \
        [catch {measure::crossings {0 1 2} {0 1 1} half rise}] \
        [catch {measure::crossings {0 2 1} {0 1 1} 0.5 rise}]
} -result {1 1 1}

test cross-10 {fewer than 2 samples fail} -body {
    measure::crossings {0} {1} 0.5 rise
} -returnCodes error -match glob -result {*at least 2 samples*}

# ---------------------------------------------------------------------------------------------
# lock_ppm

set fch 4.03125e9

test lock-1 {a clock 10 ppm fast gives 10.0} -body {
    set e [clock_edges [expr {$fch * (1 + 10e-6)}] 0 1e-6]
    near [measure::lock_ppm $e 0.744e-6 1e-6 $fch] 10.0 0.01
} -result 1

test lock-2 {a clock 20 ppm slow gives 20.0 (the error is absolute)} -body {
    set e [clock_edges [expr {$fch * (1 - 20e-6)}] 0 1e-6]
    near [measure::lock_ppm $e 0.744e-6 1e-6 $fch] 20.0 0.01
} -result 1

test lock-3 {a clock on target gives 0; one at half the frequency gives 500000} -body {
    set e [clock_edges $fch 0 1e-6]
    set h [clock_edges [expr {$fch / 2}] 0 1e-6]
    list [near [measure::lock_ppm $e 0.744e-6 1e-6 $fch] 0.0 1e-3] \
        [near [measure::lock_ppm $h 0.744e-6 1e-6 $fch] 500000.0 0.01]
} -result {1 1}

test lock-4 {only the edges within the window count, its ends included} -body {
    # Period 1 ns in [10, 20] ns, a stray edge at 9.5 ns and one at 20.2 ns outside it.
    set e {9.5e-9}
    for {set k 10} {$k <= 20} {incr k} { lappend e [expr {$k * 1e-9}] }
    lappend e 20.2e-9
    list [near [measure::lock_ppm $e 10e-9 20e-9 1e9] 0.0 1e-6] \
        [near [measure::lock_ppm $e 9e-9 20e-9 1e9] [expr {(11.0 / 10.5 - 1) * 1e6}] 1e-3]
} -result {1 1}

test lock-5 {fewer than 3 edges in the window fail} -body {
    measure::lock_ppm {1e-9 2e-9 3e-9 4e-9} 2.5e-9 4e-9 1e9
} -returnCodes error -match glob -result {*at least 3 rising edges*found 2*}

test lock-6 {bad target, window, order and numbers fail} -body {
    set e {1e-9 2e-9 3e-9 4e-9}
    list [catch {measure::lock_ppm $e 0 5e-9 0}] [catch {measure::lock_ppm $e 0 5e-9 -1e9}] \
        [catch {measure::lock_ppm $e 5e-9 0 1e9}] [catch {measure::lock_ppm {1e-9 3e-9 2e-9 4e-9} 0 5e-9 1e9}] \
        [catch {measure::lock_ppm {1e-9 2e-9 x 4e-9} 0 5e-9 1e9}] [catch {measure::lock_ppm $e 0 5e-9 abc}]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# edge_phase

test phase-1 {timing errors of known offsets, mean removed, late is positive} -body {
    set d {0 1e-12 -1e-12 2e-12 3e-12}
    set e {}
    set k 0
    foreach x $d { lappend e [expr {10e-9 + $k * 1e-9 + $x}]; incr k }
    set r [measure::edge_phase $e 1e9 0 20e-9]
    set ts {}; set es {}
    foreach p $r { lappend ts [lindex $p 0]; lappend es [lindex $p 1] }
    list [all_near $ts $e 1e-21] [all_near $es {-1e-12 0 -2e-12 1e-12 2e-12} 1e-20]
} -result {1 1}

test phase-2 {a frequency offset: a ramp with the phase fit, nothing with the frequency fit} -body {
    set e [clock_edges [expr {1e9 * (1 + 1e-5)}] 0 100e-9]
    set rp [measure::edge_phase $e 1e9 0 100e-9]
    set rf [measure::edge_phase $e 1e9 0 100e-9 frequency]
    # e_i = i/(f(1+d)) - i/f: from +50 i/f d to -50 i/f d over 101 edges (mean removed).
    set worst 0.0
    foreach p $rf { set worst [expr {max($worst, abs([lindex $p 1]))}] }
    list [near [lindex $rp 0 1] 0.5e-12 1e-15] [near [lindex $rp end 1] -0.5e-12 1e-15] \
        [expr {$worst < 1e-20}]
} -result {1 1 1}

test phase-3 {edges outside the window are left out, the index starts at the first inside} -body {
    set r [measure::edge_phase {1e-9 2e-9 3.1e-9 4e-9 5e-9 9e-9} 1e9 2e-9 5e-9]
    list [llength $r] [all_near [list [lindex $r 0 1] [lindex $r 1 1] [lindex $r 2 1] [lindex $r 3 1]] \
        {-0.025e-9 0.075e-9 -0.025e-9 -0.025e-9} 1e-20]
} -result {4 1}

test phase-4 {a bad fit word and too few edges fail} -body {
    list [catch {measure::edge_phase {1e-9 2e-9 3e-9} 1e9 0 5e-9 linear} m] \
        [catch {measure::edge_phase {1e-9 2e-9 3e-9} 1e9 1.5e-9 5e-9}] $m
} -match glob -result {1 1 *phase or frequency*}

# ---------------------------------------------------------------------------------------------
# sideband_dbc: a 4 GHz clock, window of 64 reference periods (256 ns) ending at 1 us.

set fref 250e6
set w0 [expr {1e-6 - 64 / $fref}]

test spur-1 {1 mrad of phase at 250 MHz gives -66.02 dBc} -body {
    set e [clock_edges 4e9 0.6e-6 1e-6 {{1e-3 250e6 0.3}}]
    near [measure::sideband_dbc $e 4e9 $fref $w0 1e-6] -66.0206 0.01
} -result 1

test spur-2 {10 mrad gives -46.02 dBc, whatever the tone's phase} -body {
    set out {}
    foreach th {0 0.7 1.5707963 2.5} {
        set e [clock_edges 4e9 0.6e-6 1e-6 [list [list 10e-3 250e6 $th]]]
        lappend out [near [measure::sideband_dbc $e 4e9 $fref $w0 1e-6] -46.0206 0.01]
    }
    set out
} -result {1 1 1 1}

test spur-3 {a 31.25 MHz tone does not leak into the 250 MHz sideband} -body {
    set e [clock_edges 4e9 0.6e-6 1e-6 {{1e-3 250e6 0.3} {20e-3 31.25e6 1.1}}]
    set alone [clock_edges 4e9 0.6e-6 1e-6 {{20e-3 31.25e6 1.1}}]
    list [near [measure::sideband_dbc $e 4e9 $fref $w0 1e-6] -66.0206 0.01] \
        [expr {[measure::sideband_dbc $alone 4e9 $fref $w0 1e-6] < -150}]
} -result {1 1}

test spur-4 {a clean clock gives a very low figure, not an error} -body {
    set e [clock_edges 4e9 0.6e-6 1e-6]
    expr {[measure::sideband_dbc $e 4e9 $fref $w0 1e-6] < -200}
} -result 1

test spur-5 {a frequency offset of 1e-5 is removed by the fitted line} -body {
    set clean [clock_edges [expr {4e9 * (1 + 1e-5)}] 0.6e-6 1e-6]
    set tone [clock_edges [expr {4e9 * (1 + 1e-5)}] 0.6e-6 1e-6 {{1e-3 250e6 0.3}}]
    list [expr {[measure::sideband_dbc $clean 4e9 $fref $w0 1e-6] < -200}] \
        [near [measure::sideband_dbc $tone 4e9 $fref $w0 1e-6] -66.0206 0.01]
} -result {1 1}

test spur-6 {channel 16+1/8 (4.03125 GHz, not a whole number of edges per reference period)} -body {
    set e [clock_edges $fch 0.6e-6 1e-6 {{3e-3 250e6 0.9} {20e-3 31.25e6 0.2}}]
    near [measure::sideband_dbc $e $fch $fref $w0 1e-6] [expr {20 * log10(1.5e-3)}] 0.01
} -result 1

test spur-7 {a window of 64.4 periods is trimmed at its start to 64, keeping 31.25 MHz out} -body {
    set e [clock_edges 4e9 0.6e-6 1e-6 {{1e-3 250e6 0.3} {20e-3 31.25e6 1.1}}]
    set a [expr {1e-6 - 64.4 / $fref}]
    near [measure::sideband_dbc $e 4e9 $fref $a 1e-6] -66.0206 0.01
} -result 1

test spur-8 {the offset frequency is honoured: 2 mrad at 125 MHz, 1 mrad at 250 MHz} -body {
    set e [clock_edges 4e9 0.6e-6 1e-6 {{1e-3 250e6 0.3} {2e-3 125e6 0.5}}]
    list [near [measure::sideband_dbc $e 4e9 $fref $w0 1e-6] -66.0206 0.01] \
        [near [measure::sideband_dbc $e 4e9 125e6 $w0 1e-6] -60.0000 0.01]
} -result {1 1}

test spur-9 {fewer than 8 offset periods in the window fail} -body {
    set e [clock_edges 4e9 0.6e-6 1e-6]
    measure::sideband_dbc $e 4e9 $fref [expr {1e-6 - 7.5 / $fref}] 1e-6
} -returnCodes error -match glob -result {*at least 8 periods*holds 7*}

test spur-10 {an offset at or above half the clock frequency fails} -body {
    measure::sideband_dbc [clock_edges 4e9 0.6e-6 1e-6] 4e9 2e9 $w0 1e-6
} -returnCodes error -match glob -result {*not below half of f_target*}

test spur-11 {a stretch of missing edges fails} -body {
    set e {}
    foreach t [clock_edges 4e9 0.6e-6 1e-6] { if {$t < 0.9e-6 || $t > 0.903e-6} { lappend e $t } }
    measure::sideband_dbc $e 4e9 $fref $w0 1e-6
} -returnCodes error -match glob -result {*gap of*longer than half a period*}

test spur-12 {edges that cover only part of the window fail} -body {
    measure::sideband_dbc [clock_edges 4e9 0.9e-6 1e-6] 4e9 $fref $w0 1e-6
} -returnCodes error -match glob -result {*do not cover the window*}

test spur-13 {bad numbers and order fail} -body {
    set e [clock_edges 4e9 0.6e-6 1e-6]
    list [catch {measure::sideband_dbc $e 4e9 0 $w0 1e-6}] [catch {measure::sideband_dbc $e x $fref $w0 1e-6}] \
        [catch {measure::sideband_dbc [lreverse $e] 4e9 $fref $w0 1e-6}] \
        [catch {measure::sideband_dbc $e 4e9 $fref 1e-6 $w0}] \
        [catch {measure::sideband_dbc [lreplace $e 5 5 bad] 4e9 $fref $w0 1e-6}]
} -result {1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# pfd_phase

test pfd-1 {phi0 50 ps ahead of each reference edge gives 50 ps} -body {
    set r {}; set p {}
    for {set k 1} {$k <= 5} {incr k} {
        lappend r [expr {$k * 4e-9}]
        lappend p [expr {$k * 4e-9 - 50e-12}]
    }
    set out {}
    foreach x [measure::pfd_phase $r $p] { lappend out [lindex $x 1] }
    list [all_near $out {50e-12 50e-12 50e-12 50e-12 50e-12} 1e-18] \
        [near [lindex [measure::pfd_phase $r $p] 0 0] 4e-9 1e-24]
} -result {1 1}

test pfd-2 {phi0 30 ps behind: the interval is to the previous phi0 edge (3.97 ns)} -body {
    set r {4e-9 8e-9 12e-9}
    set p {0.03e-9 4.03e-9 8.03e-9 12.03e-9}
    set out {}
    foreach x [measure::pfd_phase $r $p] { lappend out [lindex $x 1] }
    all_near $out {3.97e-9 3.97e-9 3.97e-9} 1e-18
} -result 1

test pfd-3 {the latest phi0 edge before the reference edge is taken, not an earlier one} -body {
    list [measure::pfd_phase {3.0} {1.0 2.0 3.5}] [measure::pfd_phase {3.0 4.0} {1.0 2.0 3.5}] \
        [measure::pfd_phase {3.0} {3.0}]
} -result {{{3.0 1.0}} {{3.0 1.0} {4.0 0.5}} {{3.0 0.0}}}

test pfd-4 {a reference edge with no phi0 edge before it fails} -body {
    measure::pfd_phase {1e-9 5e-9} {2e-9 6e-9}
} -returnCodes error -match glob -result {*reference edge at 1e-*9 s has no phi0 edge before it*}

test pfd-5 {empty, unordered and garbled edge lists fail} -body {
    list [catch {measure::pfd_phase {} {1}}] [catch {measure::pfd_phase {1} {}}] \
        [catch {measure::pfd_phase {3 2} {1}}] [catch {measure::pfd_phase {3} {1 x}}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------------------
# frac_sideband_dbc: channel 16+1/8, the sideband at 31.25 MHz over the loop bench's window.

test frac-1 {3 mrad at 31.25 MHz gives -56.48 dBc beside a 250 MHz tone ten times larger} -body {
    set e [clock_edges $fch 0.6e-6 1e-6 {{30e-3 250e6 0.9} {3e-3 31.25e6 0.2}}]
    # The 250 MHz tone's sampling by the edges leaves about -96 dBc at 31.25 MHz: 0.1 dB here.
    list [near [measure::frac_sideband_dbc $e $fch 16.125 $fref $w0 1e-6] [expr {20 * log10(1.5e-3)}] 0.1] \
        [near [measure::sideband_dbc $e $fch $fref $w0 1e-6] [expr {20 * log10(15e-3)}] 0.01]
} -result {1 1}

test frac-2 {twice the amplitude is 6.02 dB more; the 250 MHz tone alone leaves under -90 dBc at 31.25 MHz} -body {
    set e [clock_edges $fch 0.6e-6 1e-6 {{40e-3 31.25e6 1.3}}]
    set alone [clock_edges $fch 0.6e-6 1e-6 {{30e-3 250e6 0.9}}]
    list [near [measure::frac_sideband_dbc $e $fch 16.125 $fref $w0 1e-6] [expr {20 * log10(20e-3)}] 0.01] \
        [expr {[measure::frac_sideband_dbc $alone $fch 16.125 $fref $w0 1e-6] < -90}]
} -result {1 1}

test frac-3 {the offset follows the channel: 16+1/4 looks at 62.5 MHz, not 31.25 MHz} -body {
    set f [expr {16.25 * $fref}]
    set e [clock_edges $f 0.6e-6 1e-6 {{10e-3 62.5e6 0.4} {30e-3 31.25e6 0.1}}]
    near [measure::frac_sideband_dbc $e $f 16.25 $fref $w0 1e-6] [expr {20 * log10(5e-3)}] 0.01
} -result 1

test frac-4 {an integer channel, a mismatched carrier, a short window and garbled edges fail} -body {
    set e [clock_edges $fch 0.6e-6 1e-6]
    list [catch {measure::frac_sideband_dbc $e 4e9 16 $fref $w0 1e-6} m1] \
        [catch {measure::frac_sideband_dbc $e $fch 16.0 $fref $w0 1e-6}] \
        [catch {measure::frac_sideband_dbc $e 4.0e9 16.125 $fref $w0 1e-6} m2] \
        [catch {measure::frac_sideband_dbc $e $fch 16+1/64 $fref $w0 1e-6}] \
        [catch {measure::frac_sideband_dbc $e [expr {16.015625 * $fref}] 16.015625 $fref $w0 1e-6} m3] \
        [catch {measure::frac_sideband_dbc {1e-9 x 3e-9} $fch 16.125 $fref $w0 1e-6}] \
        [string match *integer* $m1] [string match {*not 16.125 x*} $m2] [string match {*at least 8 periods*} $m3]
} -result {1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
::tcltest::cleanupTests
file delete -force $tmp
# A skipped test did not run, so it counts as failed.
set failed [expr {$failed + $skipped}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
