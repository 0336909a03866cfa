# Tests of the bench helpers (benches/lib/deck.tcl) and of the netlister's wire loads
# (scripts/netlist.tcl). Run: tclsh tests/test_deck.tcl
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib deck.tcl]
source [file join $root scripts netlist.tcl]

test sample_at-1 {linear interpolation between points} -body {
    deck::sample_at {0 1 2 4} {0 10 20 0} 3.0
} -result 10.0
test sample_at-2 {at a point} -body { deck::sample_at {0 1 2} {5 6 9} 2 } -result 9
test sample_at-3 {outside the waveform fails} -body { deck::sample_at {0 1} {0 1} 1.5 } -returnCodes error -match glob -result {*outside*}
test sample_at-4 {unequal lists fail} -body { deck::sample_at {0 1 2} {0 1} 0.5 } -returnCodes error -match glob -result {*equal*}

test cost-1 {the bench's cost: its own and its children's ticks, and the wall time} -body {
    # pid (comm with a space) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime cutime cstime ...
    set stat "4242 (tcl sh) S 1 2 3 4 5 6 7 8 9 10 150 25 1200 75 20 0 1 0 100 0 0"
    set t0 [expr {[clock milliseconds] - 2500}]
    lassign [split [deck::bench_cost $t0 $stat] \n] a b
    # 2.5 s and what the test itself takes on a loaded machine: not half, not twice
    list $a [expr {[regexp {^bench_wall_s = ([0-9.]+)$} $b - w] && $w >= 2.5 && $w < 4.9}]
} -result {{bench_cpu_s = 14.5} 1}
test cost-2 {this process's own status reads} -body {
    regexp {^bench_cpu_s = [0-9.]+\nbench_wall_s = [0-9.]+$} [deck::bench_cost [clock milliseconds]]
} -result 1
test cost-3 {a garbled status fails} -body {
    deck::bench_cost [clock milliseconds] "4242 (tcl) S 1 2 3 4 5 6 7 8 9 10 x 25 1200 75 20 0 1"
} -returnCodes error -match glob -result {*field 14 is 'x'*}
test cost-4 {a status cut short fails} -body {
    deck::bench_cost [clock milliseconds] "4242 (tcl) S 1 2 3"
} -returnCodes error -match glob -result {*fields after the name*}
test cost-5 {a start in the future fails} -body {
    deck::bench_cost [expr {[clock milliseconds] + 100000}] "4242 (t) S 1 2 3 4 5 6 7 8 9 10 1 1 1 1 20 0 1 0"
} -returnCodes error -match glob -result {*not a past time*}

test count-1 {devices counted through nested instances} -body {
    set cells ".subckt inv a y vdd vss\nN1 y a vdd vdd pmos_lvt l=20n nfin=1\nN2 y a vss vss nmos_lvt l=20n nfin=1\n.ends\n.subckt buf a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\n.ends\n"
    deck::count_devices [list $cells "xa i o vdd 0 buf\nxb o p vdd 0 inv\nN9 p p 0 0 nmos_lvt l=20n nfin=1\n"]
} -result 7
test count-2 {an instance of no subcircuit fails} -body {
    deck::count_devices [list "xa i o vdd 0 nosuch\n"]
} -returnCodes error -match glob -result {*no .subckt nosuch*}

test vdd-1 {the header's vdd} -setup {
    set path [makeFile ".include x.pm\n.temp 25\n.param vdd=0.665\n.param rfac=1.2\n" h1.spice]
} -body { deck::header_vdd $path } -result 0.665
test vdd-2 {a header with no vdd fails} -setup {
    set path [makeFile ".temp 25\n" h2.spice]
} -body { deck::header_vdd $path } -returnCodes error -match glob -result {*no .param vdd*}

test temp-1 {the header's temperature} -setup {
    set path [makeFile ".include x.pm\n.temp -40.0\n.param vdd=0.735\n" h3.spice]
} -body { deck::header_temp $path } -result -40.0
test temp-2 {a header with no .temp fails} -setup {
    set path [makeFile ".param vdd=0.7\n" h4.spice]
} -body { deck::header_temp $path } -returnCodes error -match glob -result {*no .temp*}
test temp-3 {a garbled .temp fails} -setup {
    set path [makeFile ".temp hot\n.param vdd=0.7\n" h5.spice]
} -body { deck::header_temp $path } -returnCodes error -match glob -result {*no .temp*}

test measured-1 {a measure's value} -body { deck::measured "ta = 1.5e-09 at= 1\ntb   =  2.5e-09" tb } -result 2.5e-09
test measured-2 {a failed measure fails} -body { deck::measured "tb = failed" tb } -returnCodes error -match glob -result {*no value*}

test error-1 {an ngspice error line is found} -body {
    deck::first_error "Circuit: x\nError: unknown subckt: foo\nDone\n" ""
} -result {Error: unknown subckt: foo}
test error-2 {a clean log has none} -body { deck::first_error "Circuit: x\nNo. of Data Rows : 3\n" "" } -result {}

test wire-1 {every non-supply net gets one wire load, ports too} -body {
    set text ".subckt inv in out vdd vss\nN1 out in vdd vdd pmos_lvt l=20n nfin=1\nN2 out in vss vss nmos_lvt l=20n nfin=1\nC1 out x {1f*cfac} m=1\n.ends\n"
    set out [add_wire_loads $text inv]
    lsort [regexp -all -inline {Cw_\S+ \S+ vss \{wire_c\}} $out]
} -result {{Cw_in in vss {wire_c}} {Cw_out out vss {wire_c}} {Cw_x x vss {wire_c}}}
test wire-2 {a cell with no vss port fails} -body {
    add_wire_loads ".subckt r a b\nR1 a b 1k\n.ends\n" r
} -returnCodes error -match glob -result {*no vss port*}
test wire-3 {an element the netlister can't read fails} -body {
    add_wire_loads ".subckt s a vdd vss\nV1 a vss 1\n.ends\n" s
} -returnCodes error -match glob -result {*not expected*}
test wire-4 {a netlist of another cell's name fails} -body {
    add_wire_loads ".subckt other a vss\nR1 a vss 1k\n.ends\n" mine
} -returnCodes error -match glob -result {*not mine*}

test inner-1 {inner nodes of a subckt: device and R C nodes but the ports, in order, any case} -setup {
    set path [file join [makeDirectory inner] cells.sp]
    set f [open $path w]
    puts $f ".subckt other a b\nR1 a q 1k\n.ends\n.SUBCKT bias i0 vbn vdd vss\nN1 vbn n1 vss vss nmos_lvt l=20n nfin=2\nM2 n1 n1 vdd vdd pmos_lvt l=20n nfin=2\nC1 n2 vss 1f\n.ends\n"
    close $f
} -body { deck::inner_nodes $path bias } -result {n1 n2}
test inner-2 {a missing subckt fails} -body { deck::inner_nodes [file join [temporaryDirectory] inner cells.sp] mmd } \
    -returnCodes error -match glob -result {no .subckt mmd in *}
test inner-3 {a subckt with no .ends fails} -setup {
    set path [file join [makeDirectory inner2] cut.sp]
    set f [open $path w]; puts $f ".subckt bias a vss\nR1 a x 1k\n"; close $f
} -body { deck::inner_nodes $path bias } -returnCodes error -match glob -result {*has no .ends}

# deck::ngspice_all: independent decks at once, each judged as deck::ngspice judges it. Two small
# RC decks of known answers (the capacitor's voltage after one and after three time constants).
proc rc_deck {title r} {
    return "* $title\nv1 a 0 1\nr1 a b $r\nc1 b 0 1n\n.ic v(b)=0\n.tran 1n 3u uic\n.control\nrun\nmeas tran vb find v(b) at=1u\n.endc\n.end\n"
}
test all-1 {two decks at once: each log in the decks' order, each one's processor time kept} -setup {
    set dir [makeDirectory ngall1]
    deck::spit [file join $dir slow.sp] [rc_deck slow 1k]
    deck::spit [file join $dir fast.sp] [rc_deck fast 333.333]
} -body {
    lassign [deck::ngspice_all $dir {slow.sp fast.sp}] a b
    set va [deck::measured $a vb]
    set vb [deck::measured $b vb]
    # 1 - exp(-1) and 1 - exp(-3): not swapped, not the same deck twice
    list [expr {abs($va - 0.6321) < 0.01}] [expr {abs($vb - 0.9502) < 0.01}] \
        [string is double -strict [deck::cpu_seconds slow.sp]] [string is double -strict [deck::cpu_seconds fast.sp]]
} -result {1 1 1 1}
test all-2 {a deck that fails fails the batch, named, after the others have run} -setup {
    set dir [makeDirectory ngall2]
    deck::spit [file join $dir good.sp] [rc_deck good 1k]
    deck::spit [file join $dir bad.sp] "* bad\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1n\n.tran 1n 3u\n.control\nrun\nmeas tran vb find v(nonesuch) at=1u\nlet x = v(nonesuch)\n.endc\n.end\n"
} -body {
    set r [catch {deck::ngspice_all $dir {good.sp bad.sp}} msg]
    list $r [string match "*bad.sp*" $msg] [file exists [file join $dir good.log]] [string match "*analysis*" [deck::slurp [file join $dir good.log]]]
} -result {1 1 1 1}
test all-3 {a missing deck fails} -setup {
    set dir [makeDirectory ngall3]
} -body {
    deck::ngspice_all $dir {nonesuch.sp}
} -returnCodes error -match glob -result {*nonesuch.sp*}
test one-1 {deck::ngspice is the same judge: a clean run returns its log} -setup {
    set dir [makeDirectory ngone1]
    deck::spit [file join $dir one.sp] [rc_deck one 1k]
} -body {
    expr {abs([deck::measured [deck::ngspice $dir one.sp] vb] - 0.6321) < 0.01}
} -result 1

test nice-1 {the second and later decks of a batch run niced, the first at the bench's own priority} -setup {
    set dir [makeDirectory ngnice1]
    # each deck writes its own process's niceness (a shell script, so that no '>' stands in the deck)
    deck::spit [file join $dir nice.sh] "nice > \"\$1\"\n"
    foreach n {n1 n2 n3} { deck::spit [file join $dir $n.sp] "* $n\nv1 a 0 1\nr1 a 0 1k\n.control\nshell sh nice.sh $n.nice\nop\n.endc\n.end\n" }
} -body {
    deck::ngspice_all $dir {n1.sp n2.sp n3.sp}
    set base [exec nice]
    set side [expr {min($base + $::deck::side_nice, 19) - $base}]
    list [expr {$side > 0 || $base == 19}] {*}[lmap n {n1 n2 n3} {expr {[string trim [deck::slurp [file join $dir $n.nice]]] - $base == ($n eq "n1" ? 0 : $side)}}]
} -result {1 1 1 1}
test nice-2 {a niceness out of range fails} -body {
    deck::ngspice_start [temporaryDirectory] x.sp "" 20
} -returnCodes error -match glob -result {*niceness*}

# deck::side_open, side_close, side_end: a side process and what it started end with a failing
# bench; one that ended is read and judged.
proc alive {p} { expr {[file exists /proc/$p] && ![regexp {\) Z } [deck::slurp /proc/$p/stat]]} }
test side-1 {side_end ends a side process and the processes under it} -body {
    # a shell that starts two sleeps of its own and prints their pids
    set ch [deck::side_open [list bash -c {sleep 60 & echo $!; sleep 60 & echo $!; wait} 2>@1]]
    set kids [list [gets $ch] [gets $ch]]
    set found [lsort [deck::descendants [pid $ch]]]
    set before [lmap p [concat [pid $ch] $kids] {alive $p}]
    deck::side_end
    after 300
    list $before [expr {$found eq [lsort $kids]}] [lmap p $kids {alive $p}] [llength $::deck::side]
} -result {{1 1 1} 1 {0 0} 0}
test side-2 {side_close reads a side process to its end and judges its exit; side_end leaves nothing then} -body {
    set ok [deck::side_close [deck::side_open [list sh -c {echo one; echo two} 2>@1]]]
    set bad [deck::side_close [deck::side_open [list sh -c {echo said; exit 3} 2>@1]]]
    deck::side_end
    list [lindex $ok 0] [lindex $ok 1] [lindex $bad 0] [string trim [lindex $bad 1]] [llength $::deck::side]
} -result [list 0 "one\ntwo\n" 1 said 0]

cleanupTests
