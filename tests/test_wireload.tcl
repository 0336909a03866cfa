# Tests of the wire-load sweep (scripts/wireload.tcl): its plan of runs from a configuration and
# its limits (every corner and `at` point of the rows of transistor benches, each once; a bench
# without cells and a bench that is not built left out), the figures and processor time read from
# a run's log, the argument check, and a sweep through a stand-in for `signoff sim` in which one
# run fails and one prints nothing: both are recorded as failed and the sweep exits 1.
# Run: tclsh tests/test_wireload.tcl
package require tcltest
package require json
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts wireload.tcl]
source $script
cd $root

set cfg [read_config tests/cases/wireload/sweep.toml]

test wireload-1 {the configuration's corners and benches are read} -body {
    list [dict get $cfg corners] [dict get $cfg benches ring cells] [dict get $cfg benches logic cells]
} -result {{tt ss} 1 0}

test wireload-2 {every combination of an at table} -body {
    list [at_points {}] [at_points {temp {-40 125}}] [at_points {vdd {0.6 0.7} temp {-40 125}}]
} -result {{{}} {{temp -40} {temp 125}} {{temp -40 vdd 0.6} {temp -40 vdd 0.7} {temp 125 vdd 0.6} {temp 125 vdd 0.7}}}

test wireload-3 {the plan: two rows of one bench at the same points run once; a row's corners
    hold; the bench without cells and the missing bench are left out} -body {
    set ::unbuilt {}
    set names [lmap r [plan_runs $cfg {tt ss}] {dict get $r name}]
    list [lsort $names] $::unbuilt
} -result {{broken-tt quiet-ss quiet-tt ring-ss-temp_-40 ring-ss-temp_125 ring-tt-temp_-40 ring-tt-temp_125} {{flow_row (flow)}}}

test wireload-4 {the plan at one corner} -body {
    lsort [lmap r [plan_runs $cfg {ss}] {dict get $r name}]
} -result {quiet-ss ring-ss-temp_-40 ring-ss-temp_125}

# (the model bench five times at tt: the corner's own point and the four crossings of the supply's
# and the temperature's ends that the rows bw_low_range, bw_high_range and peaking_range run at)
test wireload-5 {the longest runs start first (the cost hint), the rest in the configuration's order} -body {
    set plan [plan_runs [read_config signoff/deltatile.toml] {tt}]
    lmap r $plan {dict get $r bench}
} -result {loop step power model model model model model duty ring ring}

test wireload-6 {the figures of a run's log, and only of its own point's line} -body {
    set log "signoff 1.4: something\nring tt temp=-40.0 wire_c=3e-16: f_low_ghz=1.606, f_high_ghz=11.269, cpu_s=167.6\nrow range_low, met on the schematic: 1.606 GHz (at most 3)\n"
    list [run_figures $log ring tt] [run_figures $log ring ss] [run_figures $log loop tt]
} -result {{f_low_ghz 1.606 f_high_ghz 11.269 cpu_s 167.6} {} {}}

test wireload-7 {processor time is the children's line of bash's times, user plus system} -body {
    list [times_cpu "x\n0m0.010s 0m0.002s\n2m50.458s 0m0.838s\n"] [times_cpu "0m0.010s 0m0.002s\n"] [times_cpu ""]
} -result {171.3 -1 -1}

test wireload-8 {the arguments: good ones pass} -body {
    set o [parse_args {--corners tt,ss --jobs 3 --out build/x} {tt ss ff}]
    list [dict get $o corners] [dict get $o jobs] [dict get $o out]
} -result {{tt ss} 3 build/x}

test wireload-9 {the arguments: a corner that does not exist, a bad job count, an output outside build/, an unknown key} -body {
    lmap a {{--corners nokit} {--corners tt,nokit} {--jobs 0} {--jobs two} {--out /tmp/x} {--out ../x} {--out docs} {--cornrs tt} {--jobs}} {
        catch {parse_args $a {tt ss ff}} m
        set m
    }
} -match glob -result {{no corner 'nokit'*} {no corner 'nokit'*} {*not a positive*} {*not a positive*} {*under build/*} {*under build/*} {*under build/*} {unknown argument*} {*needs a value}}

test wireload-10 {a bad argument stops the script with exit 2 before anything runs} -body {
    set code [catch {exec tclsh $script --corners nokit 2>@1} out options]
    list $code [lindex [dict get $options -errorcode] 2] [file exists build/wireload-test-none]
} -result {1 2 0}

test wireload-15 {a run's status: a missed row (exit 1, figures) is not a failure; a failed
    command, a time-out, no figures or exit 2 are} -body {
    set ok "model tt: a=1\nrow frac_spur, missed on the schematic: -33 dBc"
    set cmd "model tt: a=1\nrow x, not measured: the command of bench model exited with 1: ngspice failed"
    set slow "model tt: a=1\nthe bench model timed out after 40 minutes"
    list [lindex [run_status $ok 1 model {a 1}] 0] [lindex [run_status $ok 0 model {a 1}] 0] \
        [run_status $cmd 1 model {a 1}] [lindex [run_status $slow 1 model {a 1}] 0] \
        [lindex [run_status "nothing" 0 model {}] 0] [lindex [run_status $ok 2 model {a 1}] 0]
} -result {ok ok {failed {exit 1: row x, not measured: the command of bench model exited with 1: ngspice failed}} failed failed failed}

# The stand-in for signoff: `signoff sim CONFIG BENCH --corner C [--at K=V]... --out DIR`. The
# bench ring prints its figures, broken exits 1, quiet exits 0 without a figure.
proc stand_in {dir} {
    set f [open [file join $dir signoff] w]
    puts $f {#!/bin/bash
bench=$3; corner=$5; out=${@: -1}
point=""; args=("$@")
for ((i=0; i<${#args[@]}; i++)); do [ "${args[$i]}" = --at ] && point="$point ${args[$((i+1))]}"; done
mkdir -p "$out"
case $bench in
  ring) echo "ring $corner$point: f_low_ghz=1.5, f_high_ghz=7.5, cpu_s=0.1";;
  broken) [ -e "$(dirname "$0")/fixed" ] && { echo "broken $corner$point: x=0.5"; exit 0; }
          echo "ngspice: singular matrix"; exit 1;;
  quiet) echo "nothing to say";;
esac}
    close $f
    file attributes [file join $dir signoff] -permissions 0755
}

test wireload-11 {a sweep: the failing and the silent runs are recorded as failed, never dropped;
    the point and the doubled load reach signoff; exit 1} -setup {
    set bin [file join [tcltest::temporaryDirectory] wireload-bin]
    file mkdir $bin
    stand_in $bin
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
} -body {
    set code [catch {exec tclsh $script --config tests/cases/wireload/sweep.toml --corners tt --jobs 2 --out build/wireload-test 2>@1} out]
    set f [open build/wireload-test/sweep.json]
    set sweep [json::json2dict [read $f]]
    close $f
    set runs [dict get $sweep runs]
    set status [lsort [lmap r $runs {list [dict get $r name] [dict get $r status]}]]
    set ring [lsearch -inline -index 1 [lmap r $runs {list x [dict get $r name] $r}] ring-tt-temp_-40]
    set ring [lindex $ring 2]
    list $code $status [dict get $ring figures f_low_ghz] [dict get $ring at] [dict get $sweep wire_c] \
        [regexp {\[7 of 7\]|\[4 of 4\]} $out] [regexp {broken tt: FAILED \(exit 1, no figures printed: ngspice: singular matrix} $out] \
        [regexp {quiet tt: FAILED \(exit 0, no figures printed} $out]
} -cleanup {
    set ::env(PATH) $path
    file delete -force build/wireload-test $bin
} -result {1 {{broken-tt failed} {quiet-tt failed} {ring-tt-temp_-40 ok} {ring-tt-temp_125 ok}} 1.5 {temp -40} 0.3e-15 1 1 1}

test wireload-12 {the stand-in saw the doubled load and the point on its command line} -setup {
    set bin [file join [tcltest::temporaryDirectory] wireload-bin2]
    file mkdir $bin
    set f [open [file join $bin signoff] w]
    puts $f "#!/bin/bash\necho \"\$*\" >> [file join $bin args]\nmkdir -p \"\${@: -1}\"\necho \"\$3 \$5: a=1\""
    close $f
    file attributes [file join $bin signoff] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
} -body {
    catch {exec tclsh $script --config tests/cases/wireload/sweep.toml --corners ss --jobs 1 --out build/wireload-test2 2>@1} out
    set f [open [file join $bin args]]
    set lines [lsort [split [string trim [read $f]] \n]]
    close $f
    set lines
} -cleanup {
    set ::env(PATH) $path
    file delete -force build/wireload-test2 $bin
} -result {{sim tests/cases/wireload/sweep.toml quiet --corner ss --at wire_c=0.3e-15 --out build/wireload-test2/quiet-ss} {sim tests/cases/wireload/sweep.toml ring --corner ss --at temp=-40 --at wire_c=0.3e-15 --out build/wireload-test2/ring-ss-temp_-40} {sim tests/cases/wireload/sweep.toml ring --corner ss --at temp=125 --at wire_c=0.3e-15 --out build/wireload-test2/ring-ss-temp_125}}

test wireload-13 {--rerun-failed runs the failed runs alone, keeps the others as they were, keeps
    each failed attempt, and lists the rerun} -setup {
    set bin [file join [tcltest::temporaryDirectory] wireload-bin3]
    file mkdir $bin
    stand_in $bin
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
} -body {
    catch {exec tclsh $script --config tests/cases/wireload/sweep.toml --corners tt --jobs 2 --out build/wireload-test3 2>@1}
    set f [open build/wireload-test3/sweep.json]; set first [json::json2dict [read $f]]; close $f
    close [open [file join $bin fixed] w]
    set code [catch {exec tclsh $script --config tests/cases/wireload/sweep.toml --corners tt --jobs 2 --out build/wireload-test3 --rerun-failed 2>@1} out]
    set f [open build/wireload-test3/sweep.json]; set second [json::json2dict [read $f]]; close $f
    set by {}
    foreach r [dict get $second runs] { dict set by [dict get $r name] $r }
    set ring_first [lsearch -inline -index 1 [lmap r [dict get $first runs] {list x [dict get $r name] [dict get $r wall_s]}] ring-tt-temp_125]
    list $code [llength [dict get $second runs]] [dict get $by broken-tt status] [dict get $by broken-tt figures] \
        [llength [dict get $by broken-tt attempts]] [string match "exit 1*" [dict get [lindex [dict get $by broken-tt attempts] 0] reason]] \
        [dict get $by quiet-tt status] [expr {[dict get $by ring-tt-temp_125 wall_s] == [lindex $ring_first 2]}] \
        [dict get [lindex [dict get $second reruns] 0] runs] [expr {[dict get $second started] eq [dict get $first started]}] \
        [regexp {2 runs again, 1 of 4 failed} $out]
} -cleanup {
    set ::env(PATH) $path
    file delete -force build/wireload-test3 $bin
} -result {1 4 ok {x 0.5} 1 1 failed 1 {broken-tt quiet-tt} 1 1}

test wireload-14 {--rerun-failed without a record fails with exit 2} -body {
    set code [catch {exec tclsh $script --config tests/cases/wireload/sweep.toml --out build/wireload-none --rerun-failed 2>@1} out options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*no build/wireload-none/sweep.json*" $out]
} -result {1 2 1}

cleanupTests
