# ctrl_check.tcl: checks the table written by ctrl_smoke.sp (ctrl_cosim under d_cosim).
#
# usage: tclsh ctrl_check.tcl OUT.TXT NG.LOG ICODE4
#
# The deck runs N = 16, F = 8192 (1/8), BAND = 4, K_LAG = 1; rst_n rises at 5 ns, clk_div rises
# at 3.9 ns + 4 ns * c, clk_ref falls at 6 ns + 4 ns * c, bb = 0. Update j of the accumulator is
# the clk_div edge at 7.9 ns + 4 ns * j: after it acc = (j + 1) F mod 2^16, ratio = 16 + its
# carry, and (K_LAG = 1) the residue is the acc before it, j F mod 2^16; the next falling clk_ref
# edge loads q = 16 * j F / 2^16 = 2 (j mod 8) into k, which holds q ones in one cyclic run that
# starts where the previous run ended (dynamic matching, on by default). ICODE4 is the code of
# band 4 in rtl/icode_table.svh (the runner reads it there).
#
# Samples: 7.0 ns (reset values: ratio = 16, k = 0), then 11.0 ns + 4 ns * j for j = 0..18.
# Checks (each counted once): the analysis ran to its end; every sampled bit at a logic level
# (below 0.1 V or above 0.6 V); the reset sample; ratio = N + carry at every sample, both 16 and
# 17 seen; popcount(k) = q at every sample and k one cyclic run from the last one's end, k not
# always a plain thermometer; band = 4, icode = ICODE4, hold = 0, fast = 0, locked = 0, cal_failed = 0 at
# every sample. Prints "P passed, F failed"; exits 1 on any failure.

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

if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 2]]} {
    puts "usage: tclsh ctrl_check.tcl OUT.TXT NG.LOG ICODE4"
    incr n_fail
    finish
}
lassign $argv out_file log_file icode4

set log_ok 0
if {[file readable $log_file]} {
    set fh [open $log_file r]
    set log [read $fh]
    close $fh
    set log_ok [expr {[string first "ctrl_smoke: analysis done" $log] >= 0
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
set signals {}
foreach b {4 3 2 1 0} { lappend signals ratio$b }
for {set b 15} {$b >= 0} {incr b -1} { lappend signals k$b }
lappend signals band2 band1 band0 icode3 icode2 icode1 icode0 hold fast locked cal_failed
set col_ok 1
foreach s $signals {
    set c [lsearch -exact $names "v($s)"]
    if {$c < 0} { set col_ok 0 }
    set col($s) $c
}
check "table has time and all 32 outputs" [expr {$col_ok && [llength $rows] > 100
                                                 && [lindex $names 0] eq "time"}]
if {!$col_ok || [llength $rows] <= 100} { finish }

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
# the value of a bus of bits NAME(hi..0) in one row
proc bus {row name hi} {
    global col levels_ok
    set x 0
    for {set b $hi} {$b >= 0} {incr b -1} {
        set v [lindex $row $col($name$b)]
        if {$v > 0.1 && $v < 0.6} { set levels_ok 0 }
        if {$v > 0.35} { set x [expr {$x | (1 << $b)}] }
    }
    return $x
}
proc bit {row name} {
    global col levels_ok
    set v [lindex $row $col($name)]
    if {$v > 0.1 && $v < 0.6} { set levels_ok 0 }
    return [expr {$v > 0.35}]
}
proc popcount {x} {
    set c 0
    for {set b 0} {$b < 16} {incr b} { incr c [expr {($x >> $b) & 1}] }
    return $c
}
# start of the one cyclic run of ones in x (0 for no or all ones), -1 when x is not one run
proc run_start {x} {
    set c [popcount $x]
    if {$c == 0 || $c == 16} { return 0 }
    for {set s 0} {$s < 16} {incr s} {
        set ok 1
        for {set j 0} {$j < 16} {incr j} {
            set want [expr {$j < $c}]
            if {(($x >> (($s + $j) % 16)) & 1) != $want} { set ok 0; break }
        }
        if {$ok} { return $s }
    }
    return -1
}

set N 16
set F 8192
set row [sample 7.0e-9]
if {$row eq {}} { check "sample at 7 ns present" 0; finish }
check "reset: ratio = 16, k = 0" [expr {[bus $row ratio 4] == 16 && [bus $row k 15] == 0}]

set ratio_ok 1
set q_ok 1
set run_ok 1
set static_ok 1
set moved 0
set seen_ratio [dict create]
set acc 0
set ptr 0
for {set j 0} {$j <= 18} {incr j} {
    set res $acc
    set sum [expr {$acc + $F}]
    set carry [expr {$sum >> 16}]
    set acc [expr {$sum & 0xffff}]
    set exp_ratio [expr {$N + $carry}]
    set exp_q [expr {(16 * $res) >> 16}]
    set row [sample [expr {11.0e-9 + 4.0e-9 * $j}]]
    if {$row eq {}} { set ratio_ok 0; set q_ok 0; break }
    set ratio [bus $row ratio 4]
    set k [bus $row k 15]
    dict set seen_ratio $ratio 1
    if {$ratio != $exp_ratio} {
        set ratio_ok 0
        puts "  update $j: ratio $ratio, expected $exp_ratio"
    }
    if {[popcount $k] != $exp_q} {
        set q_ok 0
        puts "  update $j: k [format 0x%04x $k], expected $exp_q ones"
    }
    set s [run_start $k]
    if {$s < 0 || ($exp_q != 0 && $exp_q != 16 && $s != $ptr)} { set run_ok 0 }
    set ptr [expr {($ptr + $exp_q) % 16}]
    if {$exp_q != 0 && $k != (1 << $exp_q) - 1} { set moved 1 }
    if {[bus $row band 2] != 4 || [bus $row icode 3] != $icode4 || [bit $row hold] || [bit $row fast]
        || [bit $row locked] || [bit $row cal_failed]} { set static_ok 0 }
}
check "every sampled output bit at a logic level" $levels_ok
check "ratio = N + carry at every update, 16 and 17 both seen" \
    [expr {$ratio_ok && [dict exists $seen_ratio 16] && [dict exists $seen_ratio 17]}]
check "popcount(k) = 16 x residue, one update late (K_LAG = 1)" $q_ok
check "k one cyclic run from the last one's end (dynamic matching)" [expr {$run_ok && $moved}]
check "band 4, icode $icode4, hold 0, fast 0, locked 0, cal_failed 0 at every sample" $static_ok
finish
