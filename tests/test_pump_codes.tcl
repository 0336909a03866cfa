# Tests of the model bench's codes deck (benches/model/charge.tcl pump_codes): the reading of a
# log code by code (known answers, a code whose share of the log holds an error or no numbers is
# not solved), the fall-back from one operating point method to the next on the codes left, and
# ngspice at tt on the resized pump of tests/cases/pump_resized (every one of the 16 codes gives
# its currents) and on a pump that no method can solve (it fails, naming the codes). Run: tclsh
# tests/test_pump_codes.tcl (the ngspice cases need ngspice, $PDK_ROOT and build/spice/.spiceinit,
# and fail without them).

set here [file dirname [file normalize [info script]]]
source [file join $here lib model_bench.tcl]
set root [file normalize [file join $here ..]]

# A log as the codes deck prints it: each code's line; a code in ERR has an error line in its share,
# one in EMPTY prints no numbers, one in SING a singular matrix that a completed stepping follows.
proc codes_log {codes {err {}} {empty {}} {sing {}}} {
    set log "Circuit: * model\nWarning: Model issue on line 35 :\n"
    foreach c $codes {
        append log "Note: Starting source stepping\n"
        if {$c in $err} { append log "Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n" }
        if {$c in $sing} { append log "Warning: singular matrix:  check nodes n.xup.n1#t and vdd#branch\n" }
        append log "Note: Source stepping completed\n"
        if {$c in $empty} {
            append log "code $c idn = iup = \n"
        } else {
            append log "code $c idn = [format %.5E [expr {16 * 0.5e-6 * ($c + 1)}]] iup = [format %.5E [expr {-16 * 0.5e-6 * ($c + 1) * 1.01}]]\n"
        }
    }
    return "${log}pump_codes: analysis done\n"
}

test pump-codes-read-known "every code read with its own currents: 8 uA a code step, up 1 % over down" -body {
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set r [pump_codes_read [codes_log $codes] $codes]
    lassign [dict get $r 0] d0 u0
    lassign [dict get $r 15] d15 u15
    list [dict size $r] [near $d0 8e-6 1e-11] [near $d15 128e-6 1e-10] [near [expr {-$u15 / $d15}] 1.01 1e-4]
} -result {16 1 1 1}

test pump-codes-read-bad "a code whose share of the log holds an error, or that prints no numbers, is not solved; a singular matrix that a completed stepping follows is; the next codes are read" -body {
    set codes {0 1 2 3 4 5}
    set r [pump_codes_read [codes_log $codes {2} {4} {3}] $codes]
    list [lsort -integer [dict keys $r]] [near [lindex [dict get $r 3] 0] 32e-6 1e-11]
} -result {{0 1 3 5} 1}

test pump-codes-read-missing "a code the log never reached, a log cut short, an empty log: not solved" -body {
    set log [codes_log {0 1 2}]
    list [lsort -integer [dict keys [pump_codes_read $log {0 1 2 3}]]] \
        [dict keys [pump_codes_read [string range $log 0 [expr {[string first "code 1 idn" $log] - 1}]] {0 1}]] \
        [dict size [pump_codes_read "" {0 1}]]
} -result {{0 1 2} 0 0}

test pump-codes-options "each method's option words; an unknown method fails" -body {
    list [pump_codes_options src] [pump_codes_options plain] [pump_codes_options gmin] [catch {pump_codes_options newton}]
} -result {{gminsteps=0 noopiter} {} noopiter 1}

test pump-codes-deck "the deck: an alter of the four icode bits and an op per code asked, the method's .option line" -body {
    set d [pump_codes_deck h.spice c.spice 0.7 0.35 {2 13} "gminsteps=0 noopiter"]
    set p [pump_codes_deck h.spice c.spice 0.7 0.35 {0} ""]
    list [regexp -all -line {^op$} $d] [regexp {alter vic0 dc = 0\nalter vic1 dc = 0.7\nalter vic2 dc = 0\nalter vic3 dc = 0\nop\necho code 2 } $d] \
        [regexp {alter vic0 dc = 0.7\nalter vic1 dc = 0\nalter vic2 dc = 0.7\nalter vic3 dc = 0.7\nop\necho code 13 } $d] \
        [regexp -line {^\.option gminsteps=0 noopiter$} $d] [regexp -line {^\.option} $p]
} -result {2 1 1 1 0}

# A stand-in for ngspice on PATH: a deck with source stepping's options fails its op at codes 2
# and 14 (an error line in their share) and exits 1; any other deck solves every code it asks.
proc fake_codes_ngspice {bin} {
    file mkdir $bin
    set f [open [file join $bin ngspice] w]
    puts $f {#!/bin/sh
deck="$2"
src=0; grep -q 'gminsteps=0' "$deck" && src=1
echo "Circuit: $deck" >> "$(dirname "$0")/runs"
for c in $(sed -n 's/^echo code \([0-9]*\) .*/\1/p' "$deck"); do
  if [ $src = 1 ] && { [ $c = 2 ] || [ $c = 14 ]; }; then
    echo "Error: The operating point could not be simulated successfully."
    echo "code $c idn = iup = "
  else
    echo "code $c idn = $(( (c + 1) * 8 ))e-6 iup = -$(( (c + 1) * 8 ))e-6"
  fi
done
echo "pump_codes: analysis done"
echo "Total analysis time (seconds) = 0.1"
[ $src = 1 ] && exit 1
exit 0}
    close $f
    file attributes [file join $bin ngspice] -permissions 0755
}

proc tmpdir {name} {
    set d [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] $name-[pid]]
    file delete -force $d
    file mkdir $d
    return $d
}

# A run folder with the stand-in ngspice first on PATH and a header: sets tmp and keep (PATH
# before it) in the caller's scope.
proc fake_codes_setup {name} {
    upvar tmp tmp keep keep
    set tmp [tmpdir $name]
    fake_codes_ngspice [file join $tmp bin]
    set keep $::env(PATH)
    set ::env(PATH) "[file join $tmp bin]:$::env(PATH)"
    deck::spit [file join $tmp h.spice] "* tt\n.param vdd=0.7\n"
}

test pump-codes-fallback "codes that source stepping leaves go to the next method, only they; every code then has its currents and its method" -setup {
    fake_codes_setup test-pump-codes-fb
} -body {
    # the methods in the order src, plain, gmin: the fake fails src on codes 2 and 14
    lassign [pump_codes [file join $tmp h.spice] c.spice $tmp 0.35 {src plain gmin}] iu ratio cpu used
    set plain [deck::slurp [file join $tmp pump_codes_plain.sp]]
    list [llength $iu] [near [lindex $iu 2] 1.5e-6 1e-12] [near [lindex $iu 15] 8e-6 1e-12] [near [lindex $ratio 14] 1.0 1e-9] \
        [lsearch -all -exact $used plain] [regexp -all -line {^op$} $plain] [regexp -line {^\.option} $plain]
} -cleanup {
    set ::env(PATH) $keep
    file delete -force $tmp
} -result {16 1 1 1 {2 14} 2 0}

test pump-codes-default-order "the default order of the methods: gmin stepping, then source stepping, then ngspice's own sequence" -body {
    lindex [info args pump_codes] end
    info default pump_codes methods m
    set m
} -result {gmin src plain}

test pump-codes-fallback-none "when the last method leaves codes unsolved the deck fails, naming them; no method at all fails" -setup {
    fake_codes_setup test-pump-codes-fb2
} -body {
    list [catch {pump_codes [file join $tmp h.spice] c.spice $tmp 0.35 {src}} e] [string match {*no operating point for icode(s) 2, 14 by any of the methods src*} $e] \
        [catch {pump_codes [file join $tmp h.spice] c.spice $tmp 0.35 {}}]
} -cleanup {
    set ::env(PATH) $keep
    file delete -force $tmp
} -result {1 1 1}

# ngspice at tt: the resized pump, and a pump that cannot be solved. Each case fails (not skips)
# when what it needs is missing: ngspice on PATH, $PDK_ROOT, build/spice/.spiceinit (`make
# spiceinit`).
proc need_ngspice {} {
    global root
    set missing {}
    if {[catch {exec which ngspice}]} { lappend missing "ngspice on PATH" }
    if {![info exists ::env(PDK_ROOT)]} { lappend missing "PDK_ROOT" }
    if {![file isfile [file join $root build spice .spiceinit]]} { lappend missing "build/spice/.spiceinit (make spiceinit)" }
    if {$missing ne {}} { error "the ngspice case can't run: missing [join $missing {, }]" }
    if {![info exists ::env(SPICE_USERINIT_DIR)]} { set ::env(SPICE_USERINIT_DIR) [file join $root build spice] }
}

proc tt_header {dir} {
    set h [file join $dir header.spice]
    deck::spit $h "* tt\n.include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.option seed=1 method=trap\n.temp 25\n.param vdd=0.7\n.param rfac=1.0\n.param cfac=1.0\n.param wire_c=1.5e-16\n"
    return $h
}

test pump-codes-resized-tt "the resized pump at tt, cp at mid-window (0.372 V): all 16 codes give currents, the unit current rising with the code from about 0.5 to 6.9 uA, the up source within 4 % of sixteen units" -setup {
    need_ngspice
    set tmp [tmpdir test-pump-codes-tt]
} -body {
    lassign [pump_codes [tt_header $tmp] [file join $root tests cases pump_resized cells.spice] $tmp 0.372] iu ratio cpu used
    set rising 1
    for {set i 1} {$i < 16} {incr i} { if {!([lindex $iu $i] > [lindex $iu [expr {$i - 1}]])} { set rising 0 } }
    # known answers (a run of this deck, 2026-12-20 22:55 UTC): 0.5016 uA at code 0, 6.881 uA at 15
    list [llength $iu] $rising [near [lindex $iu 0] 0.5016e-6 0.02e-6] [near [lindex $iu 15] 6.881e-6 0.2e-6] \
        [expr {[tcl::mathfunc::min {*}$ratio] > 0.96 && [tcl::mathfunc::max {*}$ratio] < 1.04}] [expr {$cpu > 0}] [llength $used]
} -cleanup { file delete -force $tmp } -result {16 1 1 1 1 1 16}

test pump-codes-unsolvable-tt "a bias whose vbn two ideal sources hold at different voltages has no operating point by any method: the deck fails, not passes" -setup {
    need_ngspice
    set tmp [tmpdir test-pump-codes-bad]
} -body {
    set cells [deck::slurp [file join $root tests cases pump_resized cells.spice]]
    set cells [string map [list "R1 rs vss \{258k*rfac\} m=1\n" "R1 rs vss \{258k*rfac\} m=1\nvx1 vbn vss 0.3\nvx2 vbn vss 0.4\n"] $cells]
    if {[string first "vx2 vbn" $cells] < 0} { error "the stand-in's edit did not apply" }
    deck::spit [file join $tmp bad.spice] $cells
    list [catch {pump_codes [tt_header $tmp] [file join $tmp bad.spice] $tmp 0.372} e] [string match {*no operating point for icode(s) 0, 1, 2*} $e]
} -cleanup { file delete -force $tmp } -result {1 1}

set failed [llength [tcltest::cleanupTests 1]]
