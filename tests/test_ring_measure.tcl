#!/usr/bin/env tclsh
# Tests of the ring bench's measurements (benches/ring/measure.tcl): signals with known answers,
# worst-pick in both orders, and missing or garbled inputs, which must fail.
# Run: tclsh tests/test_ring_measure.tcl   (exits 1 on any failed check)

source [file join [file dirname [info script]] .. benches ring measure.tcl]
# The tests' file helpers (spit writes a whole file).
source [file join [file dirname [info script]] lib edits.tcl]

set failures 0
set checks 0
proc check {name ok} {
    global failures checks
    incr checks
    if {!$ok} { incr failures; puts "FAIL $name" } else { puts "ok   $name" }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ring_test_[pid]]
file mkdir $tmp

# A 5 GHz wave of 30 % duty (a pulse with 10 ps ramps) sampled every 1 ps over 3 ns: rising
# crossings at 0.35 V sit at n * 200 ps + 5 ps, so the frequency is 5 GHz exactly, and the
# falling edges (at 65 ps + n * 200 ps) must not be taken.
set text ""
for {set i 0} {$i <= 3000} {incr i} {
    set t [expr {$i * 1e-12}]
    set ph [expr {fmod($t, 200e-12)}]
    if {$ph < 10e-12} { set v [expr {0.7 * $ph / 10e-12}] } elseif {$ph < 60e-12} { set v 0.7 } elseif {$ph < 70e-12} {
        set v [expr {0.7 * (70e-12 - $ph) / 10e-12}] } else { set v 0.0 }
    append text [format " %.10e  %.10e\n" $t $v]
}
spit [file join $tmp pulse.data] $text
set wave [ring::read_wave [file join $tmp pulse.data]]
set cr [ring::rising_crossings $wave 0.35]
check "pulse: 15 rising crossings" [expr {[llength $cr] == 15}]
check "pulse: first rising crossing at 5 ps, not a falling one at 65 ps" [near [lindex $cr 0] 5e-12 1e-6]
check "pulse: 5 GHz" [near [ring::frequency $cr 0.5e-9 6] 5e9 1e-6]
check "pulse: crossings before t_skip are left out" [near [lindex $cr 3] 605e-12 1e-6]
check "too few crossings after t_skip fails" [fails {ring::frequency $cr 2.5e-9 6}]

# A 3.2 GHz sine, amplitude 0.3 V about 0.35 V, 0.5 ps steps: interpolated crossings give the
# frequency to well under 0.1 %; a level above the peak gives no crossing.
set text ""
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 0.5e-12}]
    append text [format "%.10e %.10e\n" $t [expr {0.35 + 0.3 * sin(2 * 3.141592653589793 * 3.2e9 * $t)}]]
}
spit [file join $tmp sine.data] $text
set wave [ring::read_wave [file join $tmp sine.data]]
check "sine: 3.2 GHz within 0.1 %" [near [ring::frequency [ring::rising_crossings $wave 0.35] 0.2e-9 4] 3.2e9 1e-3]
check "sine: no crossing above the peak" [expr {[llength [ring::rising_crossings $wave 0.7]] == 0}]

# A ring's start from initial conditions, as the bench reads it: two short start-up periods
# (0.3 and 0.7 ns) then a settled one of 1.0 ns. Rising crossings at 0, 0.3, 1.0, 2.0, 3.0 ns.
set cr {0.0 0.3e-9 1.0e-9 2.0e-9 3.0e-9}
check "settled: 1 GHz from one period after two skipped crossings" [near [ring::settled_frequency $cr 0.0 2 2] 1e9 1e-9]
check "settled: without the skip the start-up period counts (3 periods in 2.7 ns, not 1 GHz)" [near [ring::settled_frequency $cr 0.2e-9 0 2] [expr {3.0 / 2.7e-9}] 1e-9]
check "settled: t_skip still applies after the count (3 ns - 2 ns: 1 GHz)" [near [ring::settled_frequency $cr 1.5e-9 2 2] 1e9 1e-9]
check "settled: skipping three leaves 2 crossings: one period" [near [ring::settled_frequency $cr 0.0 3 2] 1e9 1e-9]
# The skip must not drop crossings after it: 0.8, 1.8, 2.6 ns read as 2 periods in 1.8 ns.
set cr {0.0 0.3e-9 0.8e-9 1.8e-9 2.6e-9}
check "settled: (n - 1) over the span after the skip (1.111 GHz)" [near [ring::settled_frequency $cr 0.0 2 3] [expr {2.0 / 1.8e-9}] 1e-9]
check "settled: too few after the skip fails" [fails {ring::settled_frequency $cr 0.0 4 2}]
check "settled: more skipped than crossed fails" [fails {ring::settled_frequency $cr 0.0 6 2}]
check "settled: no crossings fail" [fails {ring::settled_frequency {} 0.0 2 2}]
check "settled: a skip that is not a count fails" [fails {ring::settled_frequency $cr 0.0 1.5 2}]
check "settled: a negative skip fails" [fails {ring::settled_frequency $cr 0.0 -1 2}]

# Inputs that must fail.
check "missing waveform fails" [fails {ring::read_wave [file join $tmp none.data]}]
spit [file join $tmp empty.data] ""
check "empty waveform fails" [fails {ring::read_wave [file join $tmp empty.data]}]
spit [file join $tmp garbled.data] "0.0 0.1\n1e-12 nan-ish\n"
check "garbled waveform fails" [fails {ring::read_wave [file join $tmp garbled.data]}]
spit [file join $tmp three.data] "0.0 0.1 0.2\n1e-12 0.2 0.3\n"
check "three-column waveform fails" [fails {ring::read_wave [file join $tmp three.data]}]
spit [file join $tmp back.data] "0.0 0.1\n2e-12 0.2\n1e-12 0.3\n"
check "time stepping back fails" [fails {ring::read_wave [file join $tmp back.data]}]

# Overlap: known answers, a gap is negative, the worst pair is found wherever it stands.
# Bands 0..2: spans 1.0, 1.5, 2.0 GHz; pair 0-1 overlaps 0.3 GHz of min span 1.0 (30 %),
# pair 1-2 overlaps 0.6 GHz of min span 1.5 (40 %).
set c [dict create 0 {2.0 3.0} 1 {2.7 4.2} 2 {3.6 5.6}]
lassign [ring::overlap $c] pct at
check "overlap: 30 % set by pair 0-1" [expr {[near $pct 30.0 1e-9] && $at == 0}]
set c [dict create 0 {2.0 3.0} 1 {2.5 4.2} 2 {3.86 5.56}]
lassign [ring::overlap $c] pct at
check "overlap: worst pair last (1-2, 20 %) over 50 % first" [expr {[near $pct 20.0 1e-9] && $at == 1}]
set c [dict create 0 {2.0 3.0} 1 {3.2 4.2} 2 {3.6 5.6}]
lassign [ring::overlap $c] pct at
check "overlap: a gap is negative (-20 %, pair 0-1)" [expr {[near $pct -20.0 1e-9] && $at == 0}]
check "overlap: a missing band fails" [fails {ring::overlap [dict create 0 {2.0 3.0} 2 {3.6 5.6}]}]
check "overlap: a band that falls fails" [fails {ring::overlap [dict create 0 {3.0 2.0} 1 {2.7 4.2}]}]
check "overlap: one band fails" [fails {ring::overlap [dict create 0 {2.0 3.0}]}]

# Gains: a known straight line (10 GHz/V), a bent curve, and a curve that falls.
set pts {{0.20 2.0} {0.30 3.0} {0.40 4.0} {0.50 5.0} {0.60 6.0}}
check "mid_gain of a 10 GHz/V line" [near [ring::mid_gain $pts] 10.0 1e-9]
set pts {{0.20 2.0} {0.30 2.5} {0.40 4.5}}
check "mid_gain is the central difference (12.5 GHz/V)" [near [ring::mid_gain $pts] 12.5 1e-9]
check "least_slope of a rising curve (5 GHz/V)" [near [ring::least_slope $pts] 5.0 1e-9]
set pts {{0.20 2.0} {0.30 2.5} {0.40 2.4}}
check "least_slope is negative where the curve falls" [expr {[ring::least_slope $pts] < 0}]
check "mid_gain of two points fails" [fails {ring::mid_gain {{0.2 1} {0.3 2}}}]
check "mid_gain of one point fails" [fails {ring::mid_gain {{0.2 1}}}]
# Four points (the bench's): the difference over the two middle ones, not the ends (20 GHz/V; over
# the ends it would be 10, over the first pair 5).
set pts {{0.20 2.0} {0.30 2.5} {0.40 4.5} {0.50 5.0}}
check "mid_gain of four points is the middle pair's difference (20 GHz/V)" [near [ring::mid_gain $pts] 20.0 1e-9]
check "mid_gain of four points fails on descending middle voltages" [fails {ring::mid_gain {{0.20 2.0} {0.40 2.5} {0.30 4.5} {0.50 5.0}}}]
set pts {{0.20 2.0} {0.30 2.5} {0.40 3.0} {0.50 5.0} {0.60 5.5} {0.70 8.0}}
check "mid_gain of six points uses the third and fourth (20 GHz/V)" [near [ring::mid_gain $pts] 20.0 1e-9]
check "descending control voltages fail" [fails {ring::least_slope {{0.3 1} {0.2 2}}}]

# --- the bench's points a band (RING_POINTS): anything but 2 to 7 fails before any simulation
set bench [file join [file dirname [info script]] .. benches ring.tcl]
foreach bad {1 8 four 2.5} {
    set env(RING_POINTS) $bad
    set code [catch {exec tclsh $bench 2>@1} out]
    check "RING_POINTS=$bad fails, saying why" [expr {$code == 1 && [string match "*RING_POINTS must be 2 to 7*" $out]}]
}
unset env(RING_POINTS)

file delete -force $tmp
puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures ? 1 : 0}]
