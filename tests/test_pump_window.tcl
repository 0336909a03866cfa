# Known-answer tests of the pump window's search (pump_window_ns::from_curves), no simulator.
source [file join [file dirname [info script]] .. benches lib pump_window.tcl]
set fails 0
set passes 0
proc check {name cond} { global fails passes; if {!$cond} { puts "FAIL $name"; incr fails } else { puts "ok   $name"; incr passes } }
proc near {a b tol} { expr {abs($a-$b) <= $tol} }
# voltage axis 0..0.7 in 5 mV
set vs {}; for {set i 0} {$i <= 140} {incr i} { lappend vs [expr {$i*0.005}] }
# down current: flat 4 uA above 0.3 V, falling linearly to 0 at 0.1 V (10 % low at 0.28 V)
# up current: flat 4 uA below 0.5 V, falling linearly to 0 at 0.7 V (10 % low at 0.52 V)
set idn {}; set iup {}
foreach v $vs {
    lappend idn [expr {$v >= 0.3 ? 4e-6 : max(0.0, 4e-6*($v-0.1)/0.2)}]
    lappend iup [expr {$v <= 0.5 ? 4e-6 : max(0.0, 4e-6*(0.7-$v)/0.2)}]
}
set r [pump_window_ns::from_curves $vs $iup $idn 0.35]
check "low edge set by the down current (0.28 V)" [near [dict get $r vc_lo] 0.28 1e-6]
check "high edge set by the up current (0.52 V)" [near [dict get $r vc_hi] 0.52 1e-6]
check "mid-window is the middle after re-centring" [near [dict get $r vc_mid] 0.40 1e-6]
# swapped roles: the up current sets the low edge when it is the one that falls there
set r2 [pump_window_ns::from_curves $vs $idn $iup 0.35]
check "swapped curves give the same window" [expr {[near [dict get $r2 vc_lo] 0.28 1e-6] && [near [dict get $r2 vc_hi] 0.52 1e-6]}]
# a sloped curve: +1 %/10 mV about the centre; 10 % is reached 100 mV either side of the centre
set islope {}; foreach v $vs { lappend islope [expr {4e-6*(1 + 1.0*($v-0.35))}] }
set flat {}; foreach v $vs { lappend flat 4e-6 }
set r3 [pump_window_ns::from_curves $vs $islope $flat 0.35]
check "a slope of 1 %/10 mV gives +-100 mV" [expr {[near [dict get $r3 vc_lo] 0.25 2e-3] && [near [dict get $r3 vc_hi] 0.45 2e-3]}]
# a factor of 2 in tolerance would show: the window must not reach 0.2 or 0.6 V here
check "the slope's window is not twice as wide" [expr {[dict get $r3 vc_lo] > 0.2 && [dict get $r3 vc_hi] < 0.5}]
# failures: no current at the centre, garbled data, too few points
check "zero current raises an error" [catch {pump_window_ns::from_curves $vs $flat [lrepeat 141 0.0] 0.35}]
check "a non-number raises an error" [catch {pump_window_ns::from_curves {0 0.1 x} {1 1 1} {1 1 1} 0.05}]
check "unequal lengths raise an error" [catch {pump_window_ns::from_curves $vs $flat [lrange $flat 1 end] 0.35}]
check "a centre outside the sweep raises an error" [catch {pump_window_ns::from_curves $vs $flat $flat 0.9}]
check "a missing header raises an error" [catch {pump_window /nonexistent/header.sp /nonexistent/netlist.sp . /tmp}]
puts "$passes passed, $fails failed"
exit [expr {$fails ? 1 : 0}]
