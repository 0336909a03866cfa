#!/usr/bin/env tclsh
# The project's own tests: every tests/test_*.tcl (tcltest), the Python tests (pytest), and the
# logic's tests (tests/rtl/run.tcl). Each suite prints its counts; this prints their sum as
# "N passed, M failed" and exits non-zero when any suite fails or prints no count.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set suites {}
foreach path [lsort [glob -nocomplain tests/test_*.tcl]] { lappend suites [list tclsh $path] }
if {[glob -nocomplain tests/test_*.py] ne ""} { lappend suites [list python3 -m pytest -q tests] }
if {[file exists tests/rtl/run.tcl]} { lappend suites [list tclsh tests/rtl/run.tcl] }
if {$suites eq {}} { puts stderr "no test suite found"; exit 1 }
set passed 0
set failed 0
set broken {}
foreach suite $suites {
    puts "== [join $suite]"
    set code [catch {exec {*}$suite 2>@1} out]
    puts $out
    set p 0; set f 0
    set counted [regexp -nocase {(\d+) passed} $out -> p]
    regexp -nocase {(\d+) failed} $out -> f
    # tcltest's own summary: "Total N Passed P Skipped S Failed F".
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $out -> p f]} { set counted 1 }
    if {!$counted} { lappend broken "[join $suite] printed no count"; incr failed }
    incr passed $p
    incr failed $f
    if {$code && $f == 0} { lappend broken "[join $suite] exited non-zero"; incr failed }
}
foreach line $broken { puts "broken: $line" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
