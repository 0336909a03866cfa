#!/usr/bin/env tclsh
# Tests of the logic bench's count of a case's run (count_case in benches/logic.tcl): the failed
# checks, the listed misses counted apart, a listed check that passes printed as passing, and the
# runs that can't be counted (no result line, a non-zero exit with no failed check, a listed check
# with no line, a garbled count), which must count in failures. Also the list itself: every listed
# case has tags and a reason, and dp_lo and dp_hi their decision points (unequal, lo below hi).
# Run: tclsh tests/test_logic_bench.tcl   (exits 1 on any failed check)

set here [file dirname [info script]]
set logic_procs_only 1
source [file join $here .. benches logic.tcl]

set failures 0
set checks 0
# ok: an expression, evaluated in the caller's scope
proc check {name ok} {
    global failures checks
    incr checks
    set ok [uplevel 1 [list expr $ok]]
    if {!$ok} { incr failures; puts "FAIL $name" } else { puts "ok   $name" }
}
proc counts {r} { list [dict get $r ran] [dict get $r failures] [dict get $r misses] }
proc has_line {r pattern} {
    foreach l [dict get $r lines] { if {[string match $pattern $l]} { return 1 } }
    return 0
}

set tags {trim_tol trim_flags}
set why "a reason"
# Lines as tb_logic prints them: the two tagged checks of check_trim, a FAIL line, the result line.
proc tol {c st pct word} { return "tagged $c trim_tol $st: gain error $pct % (word $word) (tolerance +-1 %)" }
proc flags {c st dpf word} {
    return "tagged $c trim_flags $st: TRIM_DONE 1, TRIM_SAT 0, DP_FAIL $dpf, word $word (tolerance TRIM_DONE 1, TRIM_SAT 0, DP_FAIL 0)"
}
proc failed {c tag what} { return "FAIL $c \[$tag\]: $c: $what" }
proc result {c p f} { return "case $c: $p passed, $f failed, 279055 cycles" }
proc out {args} { join $args \n }
# count_case's ran, failures and misses against want
proc expect {name c rc text tags why want} {
    set r [count_case $c $rc $text $tags $why]
    check "$name: ran, failures, misses = $want ([counts $r])" {[counts $r] eq $want}
    return $r
}

# A listed case as dp_hi ran it: both tagged checks failed, the run stopped with $fatal (exit 1).
set out_hi [out "  dp_hi: the decision point +688.5 ps from L0 (+dp_l0_ps)" \
                [failed dp_hi trim_tol "the trim within 1 % of exact cancellation (+4.54 %)"] [tol dp_hi fail +4.54 512] \
                [failed dp_hi trim_flags "the cold start done"] [flags dp_hi fail 1 512] \
                [result dp_hi 9 2] "FATAL: tb_logic.sv:739: tb_logic: case dp_hi: 2 checks failed"]
set r [expect "dp_hi listed" dp_hi 1 $out_hi $tags $why {1 0 2}]
check "dp_hi listed: a '#' line names the case, the check, its figure and its tolerance" \
    {[has_line $r "listed miss: dp_hi trim_tol: gain error +4.54 % (word 512) (tolerance +-1 %); listed: a reason"]}
check "dp_hi listed: the DP_FAIL check's line" {[has_line $r "listed miss: dp_hi trim_flags: *DP_FAIL 1*"]}
check "dp_hi listed: the result line says how many are listed" \
    {[has_line $r "case dp_hi: 9 passed, 2 failed (2 of them listed misses), 279055 reference cycles"]}
# The same run, not listed: both in failures (as the bench counted before the list).
set r [expect "dp_hi not listed" dp_hi 1 $out_hi {} "" {1 2 0}]
check "dp_hi not listed: no listed line" {![has_line $r "listed*"]}

# One listed check failed, the other passed and another check of the case failed too: the
# passing one printed as passing, the other failure in failures.
set out_lo [out "FAIL dp_lo: dp_lo: locked (after 400000 cycles), cal_failed 0" \
                [failed dp_lo trim_tol "the trim within 1 % of exact cancellation (+1.27 %)"] [tol dp_lo fail +1.27 496] \
                [flags dp_lo pass 0 496] [result dp_lo 9 2]]
set r [expect "dp_lo, an unlisted failure besides" dp_lo 1 $out_lo $tags $why {1 1 1}]
check "dp_lo: the passing listed check printed as passing" {[has_line $r "listed check passed: dp_lo trim_flags: TRIM_DONE 1*"]}
check "dp_lo: the unlisted FAIL line printed" {[has_line $r "FAIL dp_lo: dp_lo: locked*"]}

# A listed case whose listed checks both pass: no miss, nothing in failures, both printed.
set r [expect "listed and passing" dp_lo 0 [out [tol dp_lo pass +0.40 491] [flags dp_lo pass 0 491] [result dp_lo 11 0]] \
           $tags $why {1 0 0}]
check "listed and passing: both printed as passing" \
    {[has_line $r "listed check passed: dp_lo trim_tol*"] && [has_line $r "listed check passed: dp_lo trim_flags*"]}

# A listed case that crashed before its result line: one failure, no miss (its misses not
# counted apart), even with its tagged lines printed.
set r [expect "crash of a listed case" dp_hi 139 [out [tol dp_hi fail +4.54 512] "Segmentation fault"] $tags $why {0 1 0}]
check "crash: said" {[has_line $r "case dp_hi: no result line (exit 139)"]}
expect "empty output of a listed case" dp_hi 0 "" $tags $why {0 1 0}

# A listed check with no line (the case ended before it ran): a failure.
set r [expect "a listed check with no line" dp_hi 1 [out [tol dp_hi fail +4.54 512] [result dp_hi 9 1]] $tags $why {1 1 1}]
check "a listed check with no line: said" {[has_line $r "listed check dp_hi trim_flags: no line*"]}

# More failed listed checks than failed checks: garbled, a failure, no misses.
expect "garbled" dp_hi 1 [out [tol dp_hi fail +4.54 512] [flags dp_hi fail 1 512] [result dp_hi 10 1]] $tags $why {1 1 0}

# Another case's tagged line does not count for this one.
expect "another case's tagged line" dp_hi 1 [out [tol dp_lo fail +1.27 496] [flags dp_hi pass 0 512] [result dp_hi 10 1]] \
    $tags $why {1 2 0}

# Non-zero exit with no failed check: a failure (listed or not).
set out_exit [out [tol dp_lo pass +0.1 490] [flags dp_lo pass 0 490] [result dp_lo 11 0]]
expect "exit 1, no failed check, listed" dp_lo 1 $out_exit $tags $why {1 1 0}
expect "exit 1, no failed check, not listed" dp_lo 1 $out_exit {} "" {1 1 0}
expect "exit 0, no failed check" dp_lo 0 $out_exit {} "" {1 0 0}
# Another case's result line: no result line.
expect "another case's result line" cold 0 [result cold2 11 0] {} "" {0 1 0}

# The list: dp_lo and dp_hi only, each with both tags and a reason; their decision points.
check "listed: dp_lo and dp_hi" {[lsort [dict keys $listed]] eq {dp_hi dp_lo}}
foreach c [dict keys $listed] {
    lassign [dict get $listed $c] t why_c
    check "listed $c: tags trim_tol trim_flags" {$t eq {trim_tol trim_flags}}
    check "listed $c: a reason" {[string length $why_c] > 20}
}
check "dp_l0_ps: dp_lo below dp_hi, both numbers" \
    {[string is double -strict [dict get $dp_l0_ps dp_lo]] && [string is double -strict [dict get $dp_l0_ps dp_hi]]
     && [dict get $dp_l0_ps dp_lo] < [dict get $dp_l0_ps dp_hi]}

puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures == 0 ? 0 : 1}]
