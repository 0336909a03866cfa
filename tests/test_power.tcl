#!/usr/bin/env tclsh
# Tests of the power bench's measurements (benches/power/measure.tcl): waveforms with known
# means, the sign of a supply's current, a factor of 2, whether a window is locked, and missing or
# garbled inputs, which must fail. Run: tclsh tests/test_power.tcl   (exits 1 on any failed check)

source [file join [file dirname [info script]] .. benches lib deck.tcl]
source [file join [file dirname [info script]] .. benches lib loopdeck.tcl]
source [file join [file dirname [info script]] .. benches power measure.tcl]
source [file join [file dirname [info script]] .. benches power deck.tcl]

set failures 0
set checks 0
proc check {name ok} {
    global failures checks
    incr checks
    if {!$ok} { incr failures; puts "FAIL $name" } else { puts "ok   $name" }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }

# A constant: its own mean over any window.
check "the mean of a constant 2 mA is 2 mA" [near [power::mean {0 1e-9 2e-9 3e-9} {2e-3 2e-3 2e-3 2e-3} 0.5e-9 2.5e-9] 2e-3 1e-12]
# A ramp from 0 to 1 over 1 s: mean 0.5 over the whole, 0.75 over its second half (window ends
# between samples are interpolated).
check "a ramp's mean over 0 to 1 is 0.5" [near [power::mean {0 0.3 1} {0 0.3 1} 0 1] 0.5 1e-12]
check "a ramp's mean over 0.5 to 1 is 0.75 (interpolated window end)" [near [power::mean {0 0.3 1} {0 0.3 1} 0.5 1] 0.75 1e-12]
# A current pulse train: 10 mA for 1 ns of every 4 ns (25 %), sampled unevenly (dense at the
# edges, sparse between; 1 ps ramps whose halves add up to a 1 ns pulse): mean 2.5 mA over whole
# periods, not 5 and not 1.25.
set t {}
set v {}
for {set p 0} {$p < 8} {incr p} {
    set t0 [expr {$p * 4e-9}]
    foreach {dt x} {0 0 1e-12 10e-3 0.3e-9 10e-3 1e-9 10e-3 1.001e-9 0 2.5e-9 0} {
        lappend t [expr {$t0 + $dt}]
        lappend v $x
    }
}
lappend t 32e-9
lappend v 0
set m [power::mean $t $v 0 32e-9]
check "a 25 % pulse train of 10 mA, uneven samples: mean 2.5 mA" [near $m 2.5e-3 1e-9]
check "its mean over 4 of its 8 periods is the same" [near [power::mean $t $v 8e-9 24e-9] $m 1e-9]
# The supply's sign: ngspice reads a delivering source's current as negative.
check "a source of 0.7 V with -2 mA delivers 1.4 mW" [near [power::supply_w {0 1} {-2e-3 -2e-3} 0.7 0 1] 1.4e-3 1e-12]
check "a source charged by +2 mA fails (wrong sign or node)" [fails {power::supply_w {0 1} {2e-3 2e-3} 0.7 0 1}]
check "a source with no current delivers 0 W" [expr {[power::supply_w {0 1} {0 0} 0.7 0 1] == 0.0}]
check "a supply of 0 V fails" [fails {power::supply_w {0 1} {-2e-3 -2e-3} 0 0 1}]
# Missing or garbled input.
check "unequal lists fail" [fails {power::mean {0 1 2} {0 1} 0 1}]
check "one sample fails" [fails {power::mean {0} {1} 0 1}]
check "an empty window fails" [fails {power::mean {0 1} {1 1} 0.5 0.5}]
check "a window past the samples fails" [fails {power::mean {0 1} {1 1} 0.5 1.5}]
check "a window before the samples fails" [fails {power::mean {0.2 1} {1 1} 0 0.5}]
check "a sample that is no number fails" [fails {power::mean {0 x 1} {1 1 1} 0 1}]
check "time that steps back fails" [fails {power::mean {0 0.6 0.4 1} {1 1 1 1} 0 1}]

# The core's total current, and the window checks of the bench (what a shorter settling would
# have read, the running mean over the window).
check "two currents sum sample by sample" [expr {[power::sum_currents {0 1 2} {{-1e-3 -2e-3 -3e-3} {-1e-3 0 1e-3}}] eq {-0.002 -0.002 -0.002}}]
check "currents of unequal length fail" [fails {power::sum_currents {0 1 2} {{-1e-3 -2e-3 -3e-3} {-1e-3 0}}}]
check "a current sample that is no number fails" [fails {power::sum_currents {0 1} {{-1e-3 x}}}]
check "no current to sum fails" [fails {power::sum_currents {0 1} {}}]
# -1 mA for the first 2 ns, then -2 mA (a step at 2 ns), 0.5 V, 1 ns periods: windows of 2
# periods from 0, 1, 2 ns read 0.5, 0.75 and 1.0 mW; the running mean from 1 ns after 1, 2 and
# 3 periods 0.5, 0.75 and 0.8333 mW.
set st {0 2e-9 2.000001e-9 6e-9}
set si {-1e-3 -1e-3 -2e-3 -2e-3}
set sw [power::shifted_windows $st $si 0.5 0 1e-9 2 2]
check "windows of 2 periods shifted by 0, 1, 2 read 0.5, 0.75, 1.0 mW" [expr {[llength $sw] == 3 && [near [lindex $sw 0] 0.5e-3 1e-5] && [near [lindex $sw 1] 0.75e-3 1e-5] && [near [lindex $sw 2] 1.0e-3 1e-5]}]
set rm [power::running_mean $st $si 0.5 1e-9 1e-9 3]
check "the running mean from 1 ns after 1, 2, 3 periods is 0.5, 0.75, 0.8333 mW" [expr {[llength $rm] == 3 && [near [lindex $rm 0] 0.5e-3 1e-5] && [near [lindex $rm 1] 0.75e-3 1e-5] && [near [lindex $rm 2] 0.833333e-3 1e-5]}]
check "a shifted window past the samples fails" [fails {power::shifted_windows $st $si 0.5 0 1e-9 2 5}]
check "a window of 0 periods fails" [fails {power::shifted_windows $st $si 0.5 0 1e-9 0 1}]
check "a garbled shift count fails" [fails {power::shifted_windows $st $si 0.5 0 1e-9 2 x}]
check "a running mean of 0 periods fails" [fails {power::running_mean $st $si 0.5 0 1e-9 0}]
check "a running mean past the samples fails" [fails {power::running_mean $st $si 0.5 0 1e-9 7}]

# The split deck's idle shared source.
set deck "* t\nvdd vdd 0 {vdd}\nvdd_vco vdd_vco 0 {vdd}\nxcore a b vdd_vco 0 core\n.ic v(vdd)=0.7 v(vdd_vco)=0.7 v(x)=0\n.end\n"
set out [power::drop_idle_vdd $deck]
check "the idle vdd source is dropped" [expr {![regexp -line {^vdd vdd } $out]}]
check "its initial condition is dropped, the others kept" [regexp -line {^\.ic v\(vdd_vco\)=0.7 v\(x\)=0$} $out]
check "the split sources are kept" [regexp -line {^vdd_vco vdd_vco 0 \{vdd\}$} $out]
check "a deck without the shared source is unchanged" [expr {[power::drop_idle_vdd "* t\nvdd_vco vdd_vco 0 {vdd}\n"] eq "* t\nvdd_vco vdd_vco 0 {vdd}\n"}]
check "a shared source whose node is used fails" [fails {power::drop_idle_vdd "vdd vdd 0 {vdd}\nr1 vdd x 1k\n"}]

# Whether the window is locked (power::lock_failure): W9's locked window (142.05 ppm, band 6, icode
# 4) passes; W11's window in band 4 (346182.05 ppm, icode 0) fails, naming the figure and the codes.
set w9 {{band 1.0e-9 6.0 6} {icode 1.0e-9 4.0 4} {hold 1.0e-9 0.0 0}}
set w11 {{band 1.0e-9 4.0 6} {icode 1.0e-9 0.0 4} {hold 1.0e-9 0.0 0}}
check "W9's locked window (142 ppm, band 6, icode 4) is locked" [expr {[power::lock_failure 142.05 1000 $w9] eq ""}]
check "a code 0.05 off a whole number reads as that number" [expr {[power::lock_failure 142.05 1000 {{band 1e-9 5.95 6}}] eq ""}]
set m [power::lock_failure 346182.05 1000 $w11]
check "W11's window (346182 ppm, band 4, icode 0) is not locked, and says why" [expr {[string match "*lock_ppm_window 346182.05 is beyond the 1000 ppm*" $m] && [string match "*band at the core's pins read 4.000 at 1.00 ns, not the preset's 6*" $m] && [string match "*icode at the core's pins read 0.000*not the preset's 4*" $m]}]
check "a window beyond the bound with the preset's codes is not locked" [string match "lock_ppm_window 1500.00 is beyond*" [power::lock_failure 1500 1000 $w9]]
check "the preset's window frequency with another band is not locked" [string match "the logic's band*" [power::lock_failure 142.05 1000 $w11]]
check "a code half-way between two (a bit at mid-rail) is not locked" [expr {[power::lock_failure 142.05 1000 {{icode 1e-9 3.5 4}}] ne ""}]
check "a negative figure is not locked" [expr {[power::lock_failure -5 1000 {}] ne ""}]
check "a garbled figure fails" [fails {power::lock_failure x 1000 $w9}]
check "a missing figure fails" [fails {power::lock_failure "" 1000 $w9}]
check "a bound of 0 fails" [fails {power::lock_failure 142.05 0 $w9}]
check "a garbled code sample fails" [fails {power::lock_failure 142.05 1000 {{band 1e-9 x 6}}}]
check "a code check short of a field fails" [fails {power::lock_failure 142.05 1000 {{band 6.0 6}}}]

puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures ? 1 : 0}]
