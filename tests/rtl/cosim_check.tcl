# cosim_check.tcl: checks the table written by cosim_smoke.sp (loop_cosim under d_cosim).
#
# usage: tclsh cosim_check.tcl OUT.TXT NG.LOG
#
# The deck runs N = 16, F = 8192 (1/8), K_LAG = 0; rst_n rises at 5 ns, clk_div rises at
# 3.9 ns + 4 ns * c, clk_ref falls at 6 ns + 4 ns * c. Update j of the accumulator is the
# clk_div edge at 7.9 ns + 4 ns * j; after it the residue is (j + 1) * F mod 2^16, the carry
# is 1 when that sum wrapped, ratio = 16 + carry, and the next falling clk_ref edge loads
# q = 16 * residue / 2^16 = 2 * ((j + 1) mod 8), written as the thermometer k.
#
# Samples: 7.0 ns (reset values: ratio = 16, k = 0), then 11.0 ns + 4 ns * j for j = 0..18,
# where the ratio of update j and the k loaded from it are both settled.
#
# Checks (each counted once): the analysis ran to its end; every sampled bit is at a logic
# level (below 0.1 V or above 0.6 V); the reset sample; ratio matches N + carry at every
# sample and takes both 16 and 17; k is a thermometer and equals q at every sample, and
# takes more than two values. Prints "P passed, F failed"; exits 1 on any failure.

set n_pass 0
set n_fail 0
proc check {name ok} {
    global n_pass n_fail
    if {$ok} { incr n_pass } else { incr n_fail; puts "FAIL $name" }
}
proc finish {} {
    global n_pass n_fail
    puts "$n_pass passed, $n_fail failed"
    exit [expr {$n_fail == 0 ? 0 : 1}]
}

if {[llength $argv] != 2} {
    puts "usage: tclsh cosim_check.tcl OUT.TXT NG.LOG"
    incr n_fail
    finish
}
lassign $argv out_file log_file

# The analysis must have reached its end (an aborted run can still exit 0).
set log_ok 0
if {[file readable $log_file]} {
    set fh [open $log_file r]
    set log [read $fh]
    close $fh
    set log_ok [expr {[string first "cosim_smoke: analysis done" $log] >= 0
                      && [string first "simulation(s) aborted" $log] < 0}]
}
check "ngspice analysis ran to its end" $log_ok

if {![file readable $out_file]} {
    check "output table $out_file readable" 0
    finish
}
set fh [open $out_file r]
set header [gets $fh]
set rows {}
while {[gets $fh line] >= 0} {
    if {[string trim $line] eq ""} continue
    lappend rows $line
}
close $fh

set names {}
foreach n [regexp -all -inline {\S+} $header] { lappend names [string tolower $n] }
set col_ok 1
foreach b {4 3 2 1 0} {
    set c [lsearch -exact $names "v(ratio$b)"]
    if {$c < 0} { set col_ok 0 }
    set rcol($b) $c
}
for {set b 0} {$b < 16} {incr b} {
    set c [lsearch -exact $names "v(k$b)"]
    if {$c < 0} { set col_ok 0 }
    set kcol($b) $c
}
check "table has time, ratio0..4 and k0..15" [expr {$col_ok && [llength $rows] > 100
                                                    && [lindex $names 0] eq "time"}]
if {!$col_ok || [llength $rows] <= 100} { finish }

# Sample the row at or just after time t.
set times {}
foreach r $rows { lappend times [lindex $r 0] }
proc sample {t} {
    global rows times
    set lo 0
    set hi [expr {[llength $times] - 1}]
    if {[lindex $times $hi] < $t} { return {} }
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] < $t} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return [regexp -all -inline {\S+} [lindex $rows $lo]]
}

set levels_ok 1
proc decode {row} {
    global rcol kcol levels_ok
    set ratio 0
    foreach b {4 3 2 1 0} {
        set v [lindex $row $rcol($b)]
        if {$v > 0.1 && $v < 0.6} { set levels_ok 0 }
        if {$v > 0.35} { set ratio [expr {$ratio | (1 << $b)}] }
    }
    set k 0
    for {set b 0} {$b < 16} {incr b} {
        set v [lindex $row $kcol($b)]
        if {$v > 0.35} { set k [expr {$k | (1 << $b)}] }
        if {$v > 0.1 && $v < 0.6} { set levels_ok 0 }
    }
    return [list $ratio $k]
}

set N 16
set F 8192
set row [sample 7.0e-9]
if {$row eq {}} { check "sample at 7 ns present" 0; finish }
lassign [decode $row] ratio0 k0
check "reset: ratio = 16, k = 0 (read $ratio0, [format 0x%04x $k0])" \
    [expr {$ratio0 == 16 && $k0 == 0}]

set ratio_ok 1
set k_ok 1
set thermo_ok 1
set seen_ratio [dict create]
set seen_k [dict create]
set acc 0
for {set j 0} {$j <= 18} {incr j} {
    set sum [expr {$acc + $F}]
    set carry [expr {$sum >> 16}]
    set acc [expr {$sum & 0xffff}]
    set exp_ratio [expr {$N + $carry}]
    set exp_q [expr {(16 * $acc) >> 16}]
    set exp_k [expr {(1 << $exp_q) - 1}]
    set row [sample [expr {11.0e-9 + 4.0e-9 * $j}]]
    if {$row eq {}} { set ratio_ok 0; set k_ok 0; break }
    lassign [decode $row] ratio k
    dict set seen_ratio $ratio 1
    dict set seen_k $k 1
    if {$ratio != $exp_ratio} {
        set ratio_ok 0
        puts "  update $j: ratio $ratio, expected $exp_ratio"
    }
    if {$k != $exp_k} {
        set k_ok 0
        puts "  update $j: k [format 0x%04x $k], expected [format 0x%04x $exp_k] (q = $exp_q)"
    }
    if {($k & ($k + 1)) != 0} { set thermo_ok 0 }
}
check "every sampled output bit at a logic level" $levels_ok
check "ratio = N + carry at every update" $ratio_ok
check "ratio toggles between 16 and 17" \
    [expr {[dict exists $seen_ratio 16] && [dict exists $seen_ratio 17]
           && [dict size $seen_ratio] == 2}]
check "k = thermometer of 16 * residue at every update" $k_ok
check "k is a thermometer code" $thermo_ok
check "k moves (takes all 8 values 0, 2, ..., 14)" [expr {[dict size $seen_k] == 8}]
finish
