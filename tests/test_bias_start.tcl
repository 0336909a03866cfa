# Tests of the bias cell's start-up check (benches/model/bias_start.tcl): its waveform reader, its
# judgement of a case against the operating point (a start, no start, a start at half or twice the
# current or with its sign swapped, a start-up that keeps injecting, a current still moving), the
# probed copy of the cell and the decks' text, and biasstart::run with ngspice replaced by canned
# runs (a case that does not start, or whose waveform is garbled or missing, fails naming the
# case). Run: tclsh tests/test_bias_start.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here lib model_bench.tcl]
source [file join $here .. benches model bias_start.tcl]

# A synthetic case: the reference current rises from 0 to IEND (A) by 1 us, then stays; N7's current
# falls from 100 nA to ISTART at 1 us; st at 0.33 V until 0.5 us, then 0; ok rises to 0.7 V by
# 1 us; points every 0.25 us to TEND.
proc synth {iend istart {tend 4e-6}} {
    set w [dict create time {} iref {} istart {} st {} ok {}]
    for {set n 0} {$n * 0.25e-6 <= $tend + 1e-12} {incr n} {
        set t [expr {$n * 0.25e-6}]
        set f [expr {min(1.0, $t / 1e-6)}]
        dict lappend w time $t
        dict lappend w iref [expr {$iend * $f}]
        dict lappend w istart [expr {$t < 1e-6 ? 100e-9 : $istart}]
        dict lappend w st [expr {$t < 0.5e-6 ? 0.33 : 0.0}]
        dict lappend w ok [expr {0.7 * $f}]
    }
    return $w
}
set idc 0.464e-6

test judge-start "a case that ends at the operating current, N7 at 1 pA: passes, its figures" -body {
    set r [biasstart::judge ramp1u [synth $idc 1e-12] $idc 0]
    list [dict get $r failed] [near [dict get $r iref_pct] 100.0 1e-9] [near [dict get $r drift_pct] 0.0 1e-9] \
        [near [dict get $r istart_na] 0.001 1e-9] [near [dict get $r st_peak_v] 0.33 1e-12] [near [dict get $r ok_end_v] 0.7 1e-12]
} -result {{} 1 1 1 1 1}
test judge-nostart "a reference that stays at 1 nA fails: it ends at 0.22 % of its current" -body {
    set r [biasstart::judge ramp100u [synth 1e-9 1e-12] $idc 0]
    list [near [dict get $r iref_pct] 0.2155 1e-3] [string match "the reference ends at 0.22 %*" [lindex [dict get $r failed] 0]]
} -result {1 1}
test judge-half "half the operating current fails, and so does twice it" -body {
    set a [biasstart::judge dip [synth [expr {$idc / 2}] 1e-12] $idc 0]
    set b [biasstart::judge dip [synth [expr {$idc * 2}] 1e-12] $idc 0]
    list [near [dict get $a iref_pct] 50.0 1e-9] [llength [dict get $a failed]] [near [dict get $b iref_pct] 200.0 1e-9] [llength [dict get $b failed]]
} -result {1 1 1 1}
test judge-sign "a current of the wrong sign fails (-100 %)" -body {
    set r [biasstart::judge dip [synth [expr {-$idc}] 1e-12] $idc 0]
    list [near [dict get $r iref_pct] -100.0 1e-9] [llength [dict get $r failed]]
} -result {1 1}
test judge-tol "0.5 % off passes, 2 % off fails (the tolerance is 1 %)" -body {
    set a [biasstart::judge dip [synth [expr {$idc * 1.005}] 1e-12] $idc 0]
    set b [biasstart::judge dip [synth [expr {$idc * 0.98}] 1e-12] $idc 0]
    list [dict get $a failed] [llength [dict get $b failed]]
} -result {{} 1}
test judge-inject "a start-up that still injects 197 nA at the end fails; 0.5 nA passes" -body {
    set a [biasstart::judge ramp1u [synth $idc 197e-9] $idc 0]
    set b [biasstart::judge ramp1u [synth $idc -0.5e-9] $idc 0]
    list [near [dict get $a istart_na] 197.0 1e-9] [string match "the start-up injects 197.000 nA*" [lindex [dict get $a failed] 0]] [dict get $b failed]
} -result {1 1 {}}
test judge-moving "a current that reaches its point only at the end (1 % in the last 1 us) fails" -body {
    set w [synth $idc 1e-12]
    set is [dict get $w iref]
    lset is end-4 [expr {$idc * 0.99}]
    dict set w iref $is
    set r [biasstart::judge dip $w $idc 0]
    list [near [dict get $r drift_pct] 1.0 1e-9] [string match "*still moves*" [lindex [dict get $r failed] 0]]
} -result {1 1}
test judge-watch "st's peak counts only from the watch time on" -body {
    list [dict get [biasstart::judge dip [synth $idc 1e-12] $idc 0.5e-6] st_peak_v] \
        [dict get [biasstart::judge dip [synth $idc 1e-12] $idc 0.25e-6] st_peak_v]
} -result {0.0 0.33}
test judge-missing "a waveform without N7's current, or no operating current, is an error" -body {
    set w [synth $idc 1e-12]
    dict unset w istart
    list [catch {biasstart::judge ramp1u $w $idc 0} e1] $e1 [catch {biasstart::judge ramp1u [synth $idc 1e-12] 0.0 0} e2] $e2
} -result {1 {bias_start ramp1u: the waveform has no istart} 1 {bias_start ramp1u: no operating current to compare with ('0.0')}}
test judge-short "a waveform shorter than the settling window is an error" -body {
    biasstart::judge ramp1u [synth $idc 1e-12 0.75e-6] $idc 0
} -returnCodes error -match glob -result {*not more than the settling window*}

test wave-read "wrdata's single-scale columns read back" -setup {
    set p [tcltest::makeFile " 0.0e+00 -1.0e-09  2.0e-12  0.3  0.0\n 1.0e-06 -4.6e-07  1.0e-12  0.0  0.7\n" w1.txt]
} -body {
    set w [biasstart::read_wave $p {iref istart st ok}]
    list [dict get $w time] [dict get $w iref] [dict get $w ok]
} -result {{0.0e+00 1.0e-06} {-1.0e-09 -4.6e-07} {0.0 0.7}}
test wave-garbled "a field that is no number (nan too) is an error" -setup {
    set p [tcltest::makeFile " 0.0 1.0 2.0 0.3 0.0\n 1e-6 nan 1.0 0.0 0.7\n" w2.txt]
} -body { biasstart::read_wave $p {iref istart st ok} } -returnCodes error -match glob -result {*holds 'nan', not a number*}
test wave-inf "an infinite value is an error" -setup {
    set p [tcltest::makeFile " 0.0 1.0 2.0 0.3 0.0\n 1e-6 1.0 inf 0.0 0.7\n" w6.txt]
} -body { biasstart::read_wave $p {iref istart st ok} } -returnCodes error -match glob -result {*holds 'inf', not a number*}
test wave-columns "a line short of a column is an error" -setup {
    set p [tcltest::makeFile " 0.0 1.0 2.0 0.3 0.0\n 1e-6 1.0 0.0 0.7\n" w3.txt]
} -body { biasstart::read_wave $p {iref istart st ok} } -returnCodes error -match glob -result {*4 fields, not 5*}
test wave-time "a time that goes back is an error" -setup {
    set p [tcltest::makeFile " 1e-6 1.0 2.0 0.3 0.0\n 0.5e-6 1.0 2.0 0.0 0.7\n" w4.txt]
} -body { biasstart::read_wave $p {iref istart st ok} } -returnCodes error -match glob -result {*goes back in time*}
test wave-missing "a missing or empty waveform is an error" -setup {
    set p [tcltest::makeFile "" w5.txt]
} -body {
    list [catch {biasstart::read_wave /nonexistent/w.txt {iref}} e1] [string match "no waveform*" $e1] \
        [catch {biasstart::read_wave $p {iref}} e2] [string match "*has 0 points" $e2]
} -result {1 1 1 1}

set cells ".subckt bias icode0 vbd vdd vss\nN4_0 vbd vbd vdd vdd pmos_lvt l=80n nfin=1\nN5 ok vbd vdd vdd pmos_lvt l=80n nfin=1\nN7 vbd st vn vss nmos_lvt l=20n nfin=1\nC4 ok vss 20f\n.ends\n"
test probed-copy "the probed copy: each probed device's drain through its own 0 V source, nothing else changed" -body {
    biasstart::probed $cells bias bias_probed {n4_0 n7}
} -result ".subckt bias_probed icode0 vbd vdd vss\nN4_0 vbd_pn4_0 vbd vdd vdd pmos_lvt l=80n nfin=1\nvpn4_0 vbd vbd_pn4_0 0\nN5 ok vbd vdd vdd pmos_lvt l=80n nfin=1\nN7 vbd_pn7 st vn vss nmos_lvt l=20n nfin=1\nvpn7 vbd vbd_pn7 0\nC4 ok vss 20f\n.ends\n"
test probed-missing "a probed device that the cell lacks, or no cell, is an error" -body {
    list [catch {biasstart::probed $cells bias b {n4_0 n9}} e1] $e1 [catch {biasstart::probed $cells nosuch b {n4_0}} e2]
} -result {1 {bias_start: no device n9 in the cell bias} 1}

test pwl-points "the supply's points: v is the corner's vdd, low the dip's 0.3 V" -body {
    biasstart::pwl {0 v 2e-6 v 3e-6 low} 0.665
} -result {0 0.665 2e-6 0.665 3e-6 0.3}
test deck-cases "the ramps start from 0 V (uic), the dip from its operating point; their largest steps" -body {
    set a [biasstart::deck h.sp n.sp "" ramp1u 0.7]
    set b [biasstart::deck h.sp n.sp "" ramp100u 0.7]
    set c [biasstart::deck h.sp n.sp "" dip 0.7]
    list [regexp -line {^\.tran 1n 4e-06 0 5e-10 uic$} $a] [regexp {pwl\(0 0 1e-6 0.7\)} $a] \
        [regexp -line {^\.tran 1n 0.000104 0 5e-09 uic$} $b] \
        [regexp -line {^\.tran 1n 1.8e-05 0 5e-09$} $c] [regexp {pwl\(0 0.7 2e-6 0.7 3e-6 0.3 13e-6 0.3 14e-6 0.7\)} $c]
} -result {1 1 1 1 1}

# biasstart::run with ngspice replaced: each case's deck writes the waveform that ::canned gives
# it (a list of rows, or the text "garbled"), the op prints ::op_line.
proc canned_rows {iend istart tend} {
    set w [synth $iend $istart $tend]
    set rows {}
    foreach t [dict get $w time] i [dict get $w iref] s [dict get $w istart] st [dict get $w st] ok [dict get $w ok] {
        lappend rows [format " %.6e %.6e %.6e %.6e %.6e" $t [expr {-$i}] $s $st $ok]
    }
    return [join $rows \n]\n
}
rename deck::ngspice deck::ngspice_real
proc deck::ngspice {dir deckname {logname ""}} {
    set case [file rootname $deckname]
    set ::deck::cpu($deckname) 1.0
    if {$case eq "op"} { return "$::op_line\nbias_start: analysis done\n" }
    if {[dict exists $::canned $case]} { deck::spit [file join $dir $case.txt] [dict get $::canned $case] }
    return "bias_start: analysis done\n"
}
set op_line "bias_start_op iref = -4.640e-07 istart = 1.0e-12 iok = -2.75e-09 vbn = 3.796e-01 vbp = 3.433e-01 vbd = 4.128e-01"
proc all_start {} {
    return [dict create ramp1u [canned_rows $::idc 1e-12 4e-6] ramp100u [canned_rows $::idc 1e-12 104e-6] dip [canned_rows $::idc 1e-12 18e-6]]
}
set hdr [tcltest::makeFile ".param vdd=0.7\n" hdr.sp]
set nl [tcltest::makeFile ".subckt bias icode0 vbd vdd vss\nN4_0 vbd vbd vdd vdd pmos_lvt l=80n nfin=1\nN5 ok vbd vdd vdd pmos_lvt l=80n nfin=1\nN7 vbd st vn vss nmos_lvt l=20n nfin=1\n.ends\n" nl.spice]
set rundir [file join [tcltest::temporaryDirectory] bias_start_run]

test run-pass "every case starts: the op's figures, three cases, each passing, the cost counted" -body {
    set ::canned [all_start]
    set r [biasstart::run $hdr $nl $rundir]
    list [near [dict get $r op iref] 4.64e-7 1e-15] [near [dict get $r op iok] 2.75e-9 1e-15] [dict keys [dict get $r cases]] [near [dict get $r cpu_s] 4.0 1e-9] \
        [near [dict get $r cases dip iref_pct] 100.0 1e-6] [llength [split [biasstart::report $r] \n]]
} -result {1 1 {ramp1u ramp100u dip} 1 1 19}
test run-report "the printed figures: the op's current and pull-down, each case's, the cost" -body {
    set ::canned [all_start]
    set t [biasstart::report [biasstart::run $hdr $nl $rundir]]
    list [regexp -line {^start_op_iref_ua = 0.4640$} $t] [regexp -line {^start_op_pulldown_na = 2.7500$} $t] \
        [regexp -line {^start_ramp100u_iref_pct = 100.000$} $t] [regexp -line {^start_ramp1u_istart_na = 0.0010$} $t] \
        [regexp -line {^start_dip_st_peak_v = 0.0000$} $t] [regexp -line {^start_cpu_s = 4.0$} $t]
} -result {1 1 1 1 1 1}
test run-nostart "a slow ramp that does not start fails the run, naming the case" -body {
    set ::canned [all_start]
    dict set ::canned ramp100u [canned_rows 1e-9 1e-12 104e-6]
    biasstart::run $hdr $nl $rundir
} -returnCodes error -match glob -result {bias_start ramp100u: the reference ends at 0.22 % of its operating current*}
test run-garbled "a garbled waveform fails the run, naming the case" -body {
    set ::canned [all_start]
    dict set ::canned dip " 0.0 1.0 2.0 0.3 0.0\n 1e-6 1.0 x 0.0 0.7\n"
    biasstart::run $hdr $nl $rundir
} -returnCodes error -match glob -result {bias_start dip: the waveform * holds 'x', not a number}
test run-missing "a case that wrote no waveform fails the run, naming the case" -body {
    set ::canned [all_start]
    dict unset ::canned ramp1u
    file delete -force [file join $rundir ramp1u.txt]
    biasstart::run $hdr $nl $rundir
} -returnCodes error -match glob -result {bias_start ramp1u: no waveform *}
test run-op "an operating point that printed no currents fails the run" -body {
    set ::canned [all_start]
    set ::op_line "bias_start_op iref = failed"
    biasstart::run $hdr $nl $rundir
} -returnCodes error -result {bias_start op: the operating point printed no currents and voltages}
set op_line "bias_start_op iref = -4.640e-07 istart = 1.0e-12 iok = -2.75e-09 vbn = 3.796e-01 vbp = 3.433e-01 vbd = 4.128e-01"
test run-opsign "a reference current of the wrong sign at the operating point fails the run" -body {
    set ::canned [all_start]
    set ::op_line "bias_start_op iref = 4.640e-07 istart = 1.0e-12 iok = -2.75e-09 vbn = 3.796e-01 vbp = 3.433e-01 vbd = 4.128e-01"
    biasstart::run $hdr $nl $rundir
} -returnCodes error -match glob -result {bias_start op: the reference current at the operating point is -4.64e-07 A}
rename deck::ngspice {}
rename deck::ngspice_real deck::ngspice
file delete -force $rundir

tcltest::cleanupTests
