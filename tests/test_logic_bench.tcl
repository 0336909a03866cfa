#!/usr/bin/env tclsh
# Tests of the logic bench's count of a case's run (count_case in benches/logic.tcl): the failed
# checks, the listed misses counted apart, a listed check that passes printed as passing, and the
# runs that can't be counted (no result line, a non-zero exit with no failed check, a listed check
# with no line, a garbled count), which must count in failures. Also the list itself: every listed
# case has its tags and a reason, and dp_lo and dp_hi their decision points (unequal, lo below hi).
# And the runner of the Icarus runs (run_pool): every job's result under its own name whatever
# the order they end in, a crash or a command that can't start still a result (and a failure of
# its case), never more jobs at once than asked, each job's processor time; the start order
# lists every case, the step case and the reset test once; the bench's --jobs argument.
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

# The list: dp_lo, dp_hi and trim_lo by their trim checks, cold and hop_across by their band
# checks at a tie, each with a reason; the decision points.
check "listed: cold, dp_lo, dp_hi, hop_across and trim_lo" {[lsort [dict keys $listed]] eq {cold dp_hi dp_lo hop_across trim_lo}}
# dp_lo and dp_hi list both trim checks; trim_lo only its word's tolerance (its flags must pass);
# cold only its band check, hop_across only its check of another band after the hop.
set want_tags [dict create dp_lo {trim_tol trim_flags} dp_hi {trim_tol trim_flags} trim_lo {trim_tol} \
    cold {band_tie} hop_across {across}]
foreach c [dict keys $listed] {
    lassign [dict get $listed $c] t why_c
    check "listed $c: tags [dict get $want_tags $c]" {$t eq [dict get $want_tags $c]}
    check "listed $c: a reason" {[string length $why_c] > 20}
}
check "dp_l0_ps: dp_lo below dp_hi, both numbers" \
    {[string is double -strict [dict get $dp_l0_ps dp_lo]] && [string is double -strict [dict get $dp_l0_ps dp_hi]]
     && [dict get $dp_l0_ps dp_lo] < [dict get $dp_l0_ps dp_hi]}

# ---------------------------------------------------------------- the runner (run_pool)
set tmp [file join [pwd] build test_logic_bench.[pid]]
file delete -force $tmp
file mkdir $tmp
# Jobs that end in the reverse of their start order, one that crashes after its result line,
# one that crashes before it, one that can't start (no such command), one that exits 3.
set jobs [list \
    case_a [list bash -c {sleep 0.6; echo "case a: 3 passed, 0 failed, 10 cycles"}] \
    case_b [list bash -c {sleep 0.3; echo "case b: 2 passed, 0 failed, 20 cycles"}] \
    case_c [list bash -c {echo "case c: 1 passed, 0 failed, 5 cycles"; kill -SEGV $$}] \
    case_d [list bash -c {echo half; kill -KILL $$}] \
    case_e [list no_such_command_of_the_bench] \
    case_f [list bash -c {echo "case f: 1 passed, 0 failed, 5 cycles"; exit 3}]]
set res [run_pool $tmp $jobs 4]
check "pool: a result for every job" {[lsort [dict keys $res]] eq {case_a case_b case_c case_d case_e case_f}}
check "pool: case_b ended before case_a (reverse order)" \
    {[lsearch [dict keys $res] case_b] < [lsearch [dict keys $res] case_a]}
check "pool: each output under its own name" \
    {[dict get $res case_a out] eq "case a: 3 passed, 0 failed, 10 cycles"
     && [dict get $res case_b out] eq "case b: 2 passed, 0 failed, 20 cycles"}
check "pool: exit 0 read as 0" {[dict get $res case_a rc] == 0 && [dict get $res case_b rc] == 0}
check "pool: a crash (SIGSEGV) is a non-zero exit" {[dict get $res case_c rc] != 0}
check "pool: a kill is a non-zero exit" {[dict get $res case_d rc] != 0}
check "pool: no such command is a non-zero exit" {[dict get $res case_e rc] != 0}
check "pool: exit 3 read as 3" {[dict get $res case_f rc] == 3}
check "pool: output kept in NAME.log" {[file exists [file join $tmp case_a.log]]}
check "pool: no time file left" {![llength [glob -nocomplain -directory $tmp *.time]]}
# The cases counted from the pool's results, read in their own order (as the bench reads them).
set ran 0
set fails 0
foreach c {a b c d e f} {
    set r [dict get $res case_$c]
    set k [count_case $c [dict get $r rc] [dict get $r out] {} ""]
    incr ran [dict get $k ran]
    incr fails [dict get $k failures]
}
check "pool: the crash after the result line counts as a failure" \
    {[dict get [count_case c [dict get $res case_c rc] [dict get $res case_c out] {} ""] failures] == 1}
check "pool: the crash before the result line counts as a failure, not run" \
    {[counts [count_case d [dict get $res case_d rc] [dict get $res case_d out] {} ""]] eq {0 1 0}}
check "pool: 4 cases ran to their result line, 4 failures (c, d, e, f)" {$ran == 4 && $fails == 4}

# At most maxpar at once: each job writes its start and end times; their overlap is counted.
set jobs {}
for {set i 0} {$i < 6} {incr i} {
    lappend jobs j$i [list bash -c {date +%s.%N; sleep 0.3; date +%s.%N}]
}
proc most_at_once {res} {
    set ev {}
    dict for {n r} $res {
        lassign [split [dict get $r out] \n] t0 t1
        lappend ev [list $t0 1] [list $t1 -1]
    }
    set now 0
    set most 0
    foreach e [lsort -real -index 0 $ev] {
        incr now [lindex $e 1]
        if {$now > $most} { set most $now }
    }
    return $most
}
set res [run_pool $tmp $jobs 2]
check "pool: 6 jobs, at most 2 at once ([most_at_once $res])" {[most_at_once $res] == 2}
set res [run_pool $tmp $jobs 4]
check "pool: 6 jobs, at most 4 at once ([most_at_once $res])" {[most_at_once $res] == 4}
set res [run_pool $tmp $jobs 1]
check "pool: one at a time ([most_at_once $res])" {[most_at_once $res] == 1}
set walls 0.0
dict for {n r} $res { set walls [expr {$walls + [dict get $r wall]}] }
check "pool: each job's wall time (6 x 0.3 s: [format %.2f $walls])" {$walls >= 1.7 && $walls < 6.0}

# Processor time: two busy jobs, each's user + system read, both above 0.
set busy [list bash -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done; echo done}]
set res [run_pool $tmp [list p1 $busy p2 $busy q [list bash -c {sleep 0.2}]] 4]
check "pool: a busy job's processor time read ([dict get $res p1 cpu], [dict get $res p2 cpu])" \
    {[dict get $res p1 cpu] > 0.05 && [dict get $res p2 cpu] > 0.05}
check "pool: a sleeping job's processor time small ([dict get $res q cpu])" {[dict get $res q cpu] < 0.1}
check "pool: an empty list of jobs gives no results" {[dict size [run_pool $tmp {} 4]] == 0}
file delete -force $tmp

# The start order: every case, the step case and the reset test, once each.
check "longest_first: every case, step and tb_ctrl once" \
    {[lsort $longest_first] eq [lsort [concat $case_names step tb_ctrl]] && [llength $longest_first] == [llength [lsort -unique $longest_first]]}
check "case_names: the 34 cases" {[llength $case_names] == 34}
# ... and they are tb_logic's own: its names array (the step case besides, step 4's), every one
# once, none that the bench does not run
set fh [open [file join $here .. benches logic tb_logic.sv] r]
set tb_text [read $fh]
close $fh
set tb_names {}
if {[regexp {names \[0:NCASES-1\] = '\{([^\}]*)\}} $tb_text -> body]} {
    foreach {- nm} [regexp -all -inline {"([a-z_0-9]+)"} $body] { lappend tb_names $nm }
}
check "case_names: tb_logic's names array, the same cases ([llength $tb_names] there)" \
    {[llength $tb_names] == [llength $case_names] + 1 && [lsort $tb_names] eq [lsort [concat $case_names step]]}

# The runs in Verilator: the four full cold starts, and nothing that an unknown bit could fail
# (the reset test, the step case and every other case stay in Icarus); each run's command.
check "vl_cases: trim_hi, trim_lo, dp_lo, dp_hi and trim_slip" {[lsort $vl_cases] eq {dp_hi dp_lo trim_hi trim_lo trim_slip}}
check "vl_cases: cases of the bench" {[llength [lsort -unique $vl_cases]] == 5
    && [llength [lmap c $vl_cases { expr {$c in $case_names ? $c : [continue]} }]] == 5}
set plus {+icode0=1 +icode1=2}
lassign [case_job trim_hi $plus 9] n cmd
check "case_job trim_hi: the Verilator build, its case and codes" \
    {$n eq "case_trim_hi" && $cmd eq [list ./$vl_mdir/$vl_exe +case=trim_hi +icode0=1 +icode1=2]}
lassign [case_job dp_lo $plus 9] n cmd
check "case_job dp_lo: Verilator, with its decision point" \
    {$n eq "case_dp_lo" && [lindex $cmd 0] eq "./$vl_mdir/$vl_exe" && [lindex $cmd end] eq "+dp_l0_ps=[dict get $dp_l0_ps dp_lo]"}
lassign [case_job dp_hi $plus 9] n cmd
check "case_job dp_hi: its own decision point" {[lindex $cmd end] eq "+dp_l0_ps=[dict get $dp_l0_ps dp_hi]"}
foreach c $case_names {
    if {$c in $vl_cases} continue
    lassign [case_job $c $plus 9] n cmd
    check "case_job $c: Icarus" {$n eq "case_$c" && [lrange $cmd 0 2] eq {vvp -n tb_logic.vvp} && [lindex $cmd 3] eq "+case=$c"}
}
lassign [case_job step $plus 9] n cmd
check "case_job step: Icarus, the step build" {$n eq "case_step" && $cmd eq {vvp -n tb_step.vvp +case=step +icode0=1 +icode1=2}}
lassign [case_job tb_ctrl $plus 9] n cmd
check "case_job tb_ctrl: the Icarus reset test, band 4's code" {$n eq "tb_ctrl" && $cmd eq {vvp -n tb_ctrl.vvp +icode4=9}}
set cmd [vl_build_cmd /r /d {/r/rtl/a.sv /r/rtl/b.sv} {/r/benches/logic/loop_model.sv /r/benches/logic/tb_logic.sv} 3]
check "vl_build_cmd: verilator, timing, the top, jobs, the run folder's include" \
    {[lindex $cmd 0] eq "verilator" && "--timing" in $cmd && "--binary" in $cmd
     && [lindex $cmd [expr {[lsearch $cmd --top-module] + 1}]] eq "tb_logic"
     && [lindex $cmd [expr {[lsearch $cmd -j] + 1}]] eq "3" && "-I/d" in $cmd && "-I/r/rtl" in $cmd}
check "vl_build_cmd: rst_n's x read as 1 (its drive to 0 a falling edge)" \
    {[lindex $cmd [expr {[lsearch $cmd --x-assign] + 1}]] eq "1"}
check "vl_build_cmd: every source, tb_logic.sv last" \
    {[lrange $cmd end-3 end] eq {/r/rtl/a.sv /r/rtl/b.sv /r/benches/logic/loop_model.sv /r/benches/logic/tb_logic.sv}}
check "vl_build_cmd: no warning made non-fatal as a whole" {"-Wno-fatal" ni $cmd && "-Wno-lint" ni $cmd}

# The bench without Verilator, or with a Verilator build that fails: it stops with exit 1 (a step
# that cannot run), never a run of the other cases alone.
set root [file normalize [file join $here ..]]
set tmp [file join $root build test_logic_bench.vl.[pid]]
file delete -force $tmp
file mkdir [file join $tmp bin]
proc bench_in {dir path} {
    global root env
    set old $env(PATH)
    set env(PATH) $path
    set env(SIGNOFF_DIR) $dir
    set code [catch {exec [info nameofexecutable] [file join $root benches logic.tcl] --jobs 1 2>@1} out]
    set env(PATH) $old
    unset env(SIGNOFF_DIR)
    return [list $code $out]
}
# a PATH of the bench's other tools only (Verilator may sit beside them in /usr/bin)
file mkdir [file join $tmp only]
foreach tool {python3 iverilog vvp} {
    file link -symbolic [file join $tmp only $tool] [file normalize [auto_execok $tool]]
}
lassign [bench_in [file join $tmp run1] [file join $tmp only]] code out
check "no verilator on the PATH: the bench exits non-zero ($code)" {$code != 0}
check "no verilator on the PATH: said" {[string match "*verilator is not on the PATH*" $out]}
set fh [open [file join $tmp bin verilator] w]
puts $fh "#!/bin/sh\necho 'a failed build of the test'\nexit 2"
close $fh
file attributes [file join $tmp bin verilator] -permissions 0755
lassign [bench_in [file join $tmp run2] "[file join $tmp bin]:$env(PATH)"] code out
check "a failed Verilator build: the bench exits non-zero ($code)" {$code != 0}
check "a failed Verilator build: said, with the build's output" \
    {[string match "*verilator (tb_logic, the cases trim_hi trim_lo dp_lo dp_hi trim_slip) failed (exit 2)*a failed build of the test*" $out]}
check "a failed Verilator build: no case ran" {![llength [glob -nocomplain -directory [file join $tmp run2] case_*.log]]}
file delete -force $tmp

# The bench's arguments: --jobs N (1 to 4), 4 without it; anything else refused.
check "parse_jobs: none gives 4" {[parse_jobs {}] == 4}
check "parse_jobs: --jobs 2 gives 2" {[parse_jobs {--jobs 2}] == 2}
foreach bad {{--jobs 0} {--jobs 5} {--jobs x} {--jobs} {-j 2} {extra}} {
    check "parse_jobs: '$bad' refused" {[catch {parse_jobs $bad}]}
}

puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures == 0 ? 0 : 1}]
