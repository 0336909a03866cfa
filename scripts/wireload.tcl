#!/usr/bin/env tclsh
# The wire-load sweep (make wireload): every bench of signoff/deltatile.toml that simulates
# transistors or fits the model to them, at every corner and every `at` point of its rows, with
# the estimated load on every local net doubled (wire_c = 0.3e-15 in place of the corners'
# 0.15e-15) and nothing else changed, through `signoff sim`.
#
#   tclsh scripts/wireload.tcl [--corners tt,ss,ff] [--jobs N] [--out build/wireload] [--dry-run]
#                              [--config signoff/deltatile.toml] [--rerun-failed]
#
# --rerun-failed runs again, in the same folders, only the runs that OUT/sweep.json records as
# failed (say, for a tool that was missing), and writes the record back with the other runs
# unchanged; each rerun keeps its failed attempt (reason, times, commit) and its own commit, and
# the record lists the rerun. It is refused when anything that the benches read (the paths in
# ::design_paths) changed between the sweep's commit and this one, or the tree holds changes there.
#
# A bench simulates transistors when its entry names cells (`cell = [...]`); the logic bench,
# which names none and runs no corner, is left out. The runs come from the configuration and its
# limits file: for each such bench, the corners of the rows that read it (a row's `corners`, or
# every corner) and the points of their `at` tables, each combination once.
#
# Runs go in parallel up to --jobs (the cores by default), one `signoff sim` a run folder
# (OUT/BENCH-CORNER[-KEY_VALUE]), each ngspice run on one thread (the project's spice init). The
# longest runs start first. A line is printed as each run ends: n of m, the bench, its corner and
# point, its figures, its processor time (the run's children, from bash's `times`) and its wall
# time. A run that exits non-zero or prints no figures is recorded as failed, with the tail of its
# log, and never dropped. OUT/sweep.json records the sweep: its start and end, the commit and
# whether the tree held changes, wire_c, and every run with its status, figures and times. The
# exit status is 1 when any run failed, 2 for a bad argument (checked before anything runs).
package require json
package require json::write

set root [file normalize [file join [file dirname [info script]] ..]]
set ::wire_c 0.3e-15

# Processor seconds of each bench's run in CI3 (a whole signoff run on 8 cores): only the order in
# which the runs start, longest first, so that the sweep's wall time is near its longest run.
set ::cost_hint {loop 1300 step 1000 power 810 model 650 duty 160 ring 90}

# What the benches read (::design_paths: a rerun of failed runs must see the same design as the
# sweep it mends) and the points of a row (at_points).
source [file join $root scripts wireload_common.tcl]

proc usage {} {
    return "usage: tclsh scripts/wireload.tcl \[--corners tt,ss,ff\] \[--jobs N\] \[--out DIR\] \[--dry-run\] \[--config FILE\] \[--rerun-failed\]"
}

# The configuration and the limits file it includes, read by Python's TOML reader, as a dict:
# corners (names in order), benches (name -> {cells 0|1}), rows (list of {figure at corners}).
proc read_config {config} {
    set script {
import json, sys, tomllib, pathlib
path = pathlib.Path(sys.argv[1])
top = tomllib.loads(path.read_text())
parts = [top]
inc = top.get("include")
for name in ([inc] if isinstance(inc, str) else inc or []):
    parts.append(tomllib.loads(pathlib.Path(name).read_text()))
out = {"corners": [], "benches": {}, "rows": []}
for part in parts:
    out["corners"] += [c["name"] for c in part.get("corner", [])]
    for b in part.get("bench", []):
        out["benches"][b["name"]] = {"cells": 1 if b.get("cell") else 0}
    for s in part.get("spec", []):
        at = {k: (v if isinstance(v, list) else [v]) for k, v in s.get("at", {}).items()}
        out["rows"].append({"name": s["name"], "figure": s["figure"], "at": at, "corners": s.get("corners", [])})
print(json.dumps(out))
}
    return [json::json2dict [exec python3 -c $script $config]]
}


# The runs of the sweep: a list of dicts {name bench corner at}, at a KEY VALUE list, for the
# transistor benches, the CORNERS asked for (a subset of the configuration's).
proc plan_runs {cfg corners} {
    set runs {}
    set seen {}
    foreach row [dict get $cfg rows] {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $cfg benches $bench]} {
            # A row whose bench is not built yet (it stands in signoff/pending): nothing to run.
            lappend ::unbuilt "[dict get $row name] ($bench)"
            continue
        }
        if {![dict get $cfg benches $bench cells]} { continue }
        set rc [dict get $row corners]
        if {$rc eq {}} { set rc [dict get $cfg corners] }
        foreach corner $rc {
            if {$corner ni $corners} { continue }
            foreach point [at_points [dict get $row at]] {
                set key [list $bench $corner $point]
                if {[dict exists $seen $key]} { continue }
                dict set seen $key 1
                set name "$bench-$corner"
                foreach {k v} $point { append name "-${k}_$v" }
                lappend runs [dict create name $name bench $bench corner $corner at $point]
            }
        }
    }
    # Longest first; the rest keep the configuration's order.
    set order {}
    set i 0
    foreach run $runs {
        set hint [expr {[dict exists $::cost_hint [dict get $run bench]] ? [dict get $::cost_hint [dict get $run bench]] : 0}]
        lappend order [list $hint $i $run]
        incr i
    }
    set sorted {}
    foreach item [lsort -command {apply {{a b} {
        set d [expr {[lindex $b 0] - [lindex $a 0]}]
        if {$d != 0} { return $d }
        return [expr {[lindex $a 1] - [lindex $b 1]}]
    }}} $order] { lappend sorted [lindex $item 2] }
    return $sorted
}

# The figures of a run from its log: the line that signoff sim prints for the bench's point,
# "BENCH CORNER K=V ...: NAME=VALUE, NAME=VALUE, ...". An empty dict when there is none.
proc run_figures {log bench corner} {
    set figures {}
    foreach line [split $log \n] {
        if {![string match "$bench $corner*: *=*" $line]} { continue }
        set body [string range $line [expr {[string first ": " $line] + 2}] end]
        foreach pair [split $body ,] {
            set pair [string trim $pair]
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> k v]} { dict set figures $k $v }
        }
    }
    return $figures
}

# A run's status from its log and exit code: {ok ""} or {failed REASON}. signoff sim exits 1 when
# a row is missed, which is a figure and not a failure; a run failed when its bench's command
# failed or timed out (signoff's words "the command of bench NAME exited with", "timed out"),
# when it printed no figures, or when signoff exited with any other code (2: an error).
proc run_status {log rc bench figures} {
    set lines [lsearch -all -inline -not -regexp [split [string trimright $log \n] \n] {^\d+m[\d.]+s \d+m[\d.]+s$}]
    set broken [lsearch -all -inline -regexp $lines "the command of bench $bench exited with|timed out|time-out"]
    if {$rc ni {0 1} || ![dict size $figures] || [llength $broken]} {
        set why [expr {[llength $broken] ? [lindex $broken 0] : [join [lrange $lines end-2 end] { | }]}]
        return [list failed "exit $rc[expr {[dict size $figures] ? {} : {, no figures printed}}]: $why"]
    }
    return {ok ""}
}

# Children's processor seconds from the two lines of bash's `times` (user and system of the
# shell, then of its children, as "XmY.Zs XmY.Zs"); -1 when they are not there.
proc times_cpu {log} {
    set lines [lsearch -all -inline -regexp [split $log \n] {^\d+m[\d.]+s \d+m[\d.]+s$}]
    if {[llength $lines] < 2} { return -1 }
    set total 0.0
    foreach part [lindex $lines end] {
        regexp {^(\d+)m([\d.]+)s$} $part -> m s
        set total [expr {$total + 60 * $m + $s}]
    }
    return [format %.1f $total]
}

proc parse_args {argv corners_all} {
    set opts [dict create corners $corners_all jobs [exec nproc] out build/wireload dry 0 config signoff/deltatile.toml rerun 0]
    while {[llength $argv]} {
        set argv [lassign $argv key]
        switch -- $key {
            --corners - --jobs - --out - --config {
                if {![llength $argv]} { return -code error "$key needs a value" }
                set argv [lassign $argv value]
                dict set opts [string range $key 2 end] $value
            }
            --dry-run { dict set opts dry 1 }
            --rerun-failed { dict set opts rerun 1 }
            default { return -code error "unknown argument '$key'" }
        }
    }
    set corners [split [string map {" " ,} [dict get $opts corners]] ,]
    set corners [lsearch -all -inline -not -exact $corners {}]
    if {$corners eq {}} { return -code error "no corner given: the corners are [join $corners_all {, }]" }
    foreach corner $corners {
        if {$corner ni $corners_all} {
            return -code error "no corner '$corner': the corners are [join $corners_all {, }]"
        }
    }
    dict set opts corners $corners
    set jobs [dict get $opts jobs]
    if {![regexp {^[1-9][0-9]*$} $jobs]} { return -code error "--jobs '$jobs' is not a positive whole number" }
    set out [dict get $opts out]
    if {[file pathtype $out] ne "relative" || [string match ..* $out] || ![string match build/* $out]} {
        return -code error "--out '$out' must be a folder under build/"
    }
    return $opts
}

proc json_str {s} { return [json::write string $s] }

proc write_sweep {path sweep} {
    set runs {}
    foreach run [dict get $sweep runs] {
        set at {}
        foreach {k v} [dict get $run at] { lappend at $k [json_str $v] }
        set figs {}
        dict for {k v} [dict get $run figures] { lappend figs $k [json_str $v] }
        lappend runs [json::write object name [json_str [dict get $run name]] \
            bench [json_str [dict get $run bench]] corner [json_str [dict get $run corner]] \
            at [json::write object {*}$at] status [json_str [dict get $run status]] \
            rc [dict get $run rc] cpu_s [dict get $run cpu_s] wall_s [dict get $run wall_s] \
            folder [json_str [dict get $run folder]] log [json_str [dict get $run log]] \
            reason [json_str [dict get $run reason]] commit [json_str [dict get $run commit]] \
            attempts [json::write array {*}[lmap a [dict get $run attempts] {
                json::write object reason [json_str [dict get $a reason]] cpu_s [dict get $a cpu_s] \
                    wall_s [dict get $a wall_s] commit [json_str [dict get $a commit]]
            }]] figures [json::write object {*}$figs]]
    }
    set reruns [lmap r [dict get $sweep reruns] {
        json::write object started [json_str [dict get $r started]] ended [json_str [dict get $r ended]] \
            commit [json_str [dict get $r commit]] changes [json_str [dict get $r changes]] \
            wall_s [dict get $r wall_s] runs [json::write array {*}[lmap n [dict get $r runs] {json_str $n}]]
    }]
    set text [json::write object generator [json_str "scripts/wireload.tcl"] \
        started [json_str [dict get $sweep started]] ended [json_str [dict get $sweep ended]] \
        commit [json_str [dict get $sweep commit]] changes [json_str [dict get $sweep changes]] \
        wire_c [json_str $::wire_c] config [json_str [dict get $sweep config]] \
        jobs [dict get $sweep jobs] wall_s [dict get $sweep wall_s] cpu_s [dict get $sweep cpu_s] \
        runs [json::write array {*}$runs] reruns [json::write array {*}$reruns]]
    set f [open $path.tmp w]
    puts $f $text
    close $f
    file rename -force $path.tmp $path
}

# --------------------------------------------------------------------------- the sweep
proc start_run {i} {
    global queue running opts config
    set run [lindex $queue $i]
    set out [dict get $opts out]
    set folder [file join $out [dict get $run name]]
    set log [file join $out logs [dict get $run name].log]
    file delete -force $folder
    set cmd [list signoff sim $config [dict get $run bench] --corner [dict get $run corner]]
    foreach {k v} [dict get $run at] { lappend cmd --at $k=$v }
    lappend cmd --at wire_c=$::wire_c --out $folder
    set line "[join $cmd] > [list $log] 2>&1; rc=\$?; times >> [list $log]; exit \$rc"
    set chan [open |[list bash -c $line] r]
    fconfigure $chan -blocking 0
    dict set running $chan [list $i [clock milliseconds] $folder $log]
    fileevent $chan readable [list run_ended $chan]
}

proc run_ended {chan} {
    global queue running results done next total opts
    read $chan
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set rc 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    lassign [dict get $running $chan] i t0 folder log
    dict unset running $chan
    set run [lindex $queue $i]
    set wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set text ""
    if {[file exists $log]} {
        set f [open $log]
        set text [read $f]
        close $f
    }
    set figures [run_figures $text [dict get $run bench] [dict get $run corner]]
    set cpu [times_cpu $text]
    lassign [run_status $text $rc [dict get $run bench] $figures] status reason
    dict set run status $status
    dict set run rc $rc
    dict set run cpu_s $cpu
    dict set run wall_s $wall
    dict set run folder $folder
    dict set run log $log
    dict set run reason $reason
    dict set run figures $figures
    dict set run commit $::commit
    if {![dict exists $run attempts]} { dict set run attempts {} }
    lappend results $run
    incr done
    set point [join [lmap {k v} [dict get $run at] {string cat $k = $v}] " "]
    set what [expr {$status eq "ok" ? [join [lmap {k v} $figures {string cat $k = $v}] ", "] : "FAILED ($reason)"}]
    puts "\[$done of $total\] [dict get $run bench] [dict get $run corner][expr {$point ne {} ? " $point" : {}}]: $what; processor ${cpu} s, wall ${wall} s"
    flush stdout
    if {$next < $total} { start_run $next; incr next }
    if {$done == $total} { set ::finished 1 }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # An error inside an event handler would leave vwait waiting for ever: stop with it instead
    # (runs already started go on in their folders; the sweep's record is not written).
    interp bgerror {} [list apply {{message options} {
        puts stderr "wireload: internal error, sweep stopped: $message"
        exit 3
    }}]
    cd $root
    # The configuration first (its corners check --corners), then every other argument.
    set config signoff/deltatile.toml
    set i [lsearch -exact $argv --config]
    if {$i >= 0} { set config [lindex $argv [expr {$i + 1}]] }
    if {![file isfile $config]} { puts stderr "error: no configuration '$config'"; puts stderr [usage]; exit 2 }
    if {[catch {read_config $config} cfg]} { puts stderr "error: reading $config: $cfg"; exit 2 }
    if {[catch {parse_args $argv [dict get $cfg corners]} opts]} {
        puts stderr "error: $opts"
        puts stderr [usage]
        exit 2
    }
    if {[catch {plan_runs $cfg [dict get $opts corners]} queue]} { puts stderr "error: $queue"; exit 2 }
    set record [file join [dict get $opts out] sweep.json]
    set ::commit [string trim [exec git rev-parse HEAD]]
    set kept {}
    set earlier {}
    if {[dict get $opts rerun]} {
        if {![file isfile $record]} { puts stderr "error: --rerun-failed: no $record"; exit 2 }
        set f [open $record]
        set earlier [json::json2dict [read $f]]
        close $f
        set was [dict get $earlier commit]
        # A record written before runs carried their own commit and attempts: the sweep's.
        if {![dict exists $earlier reruns]} { dict set earlier reruns {} }
        dict set earlier runs [lmap run [dict get $earlier runs] {
            if {![dict exists $run commit]} { dict set run commit $was }
            if {![dict exists $run attempts]} { dict set run attempts {} }
            set run
        }]
        if {[catch {exec git diff --quiet $was $::commit -- {*}$::design_paths}] ||
            [catch {exec git diff --quiet HEAD -- {*}$::design_paths}]} {
            puts stderr "error: --rerun-failed: the design changed since the sweep's commit $was (git diff $was -- $::design_paths): run the whole sweep"
            exit 2
        }
        set failed_names {}
        foreach run [dict get $earlier runs] {
            if {[dict get $run status] eq "failed" && [file isfile [dict get $run log]]} {
                # Read again under the present rule (a missed row is not a failed run).
                set f [open [dict get $run log]]
                set text [read $f]
                close $f
                set figures [run_figures $text [dict get $run bench] [dict get $run corner]]
                lassign [run_status $text [dict get $run rc] [dict get $run bench] $figures] status reason
                if {$status eq "ok"} {
                    puts "wireload: [dict get $run name]: its log read again: not a failed run (exit [dict get $run rc], figures printed)"
                    dict set run status ok
                    dict set run reason ""
                    dict set run figures $figures
                }
            }
            if {[dict get $run status] eq "failed"} {
                lappend failed_names [dict get $run name]
                set attempt [dict create reason [dict get $run reason] cpu_s [dict get $run cpu_s] wall_s [dict get $run wall_s] commit [dict get $run commit]]
                dict set ::attempts [dict get $run name] [concat [dict get $run attempts] [list $attempt]]
            } else {
                lappend kept $run
            }
        }
        set queue [lmap run $queue {
            if {[dict get $run name] ni $failed_names} continue
            dict set run attempts [dict get $::attempts [dict get $run name]]
        }]
        if {[llength $queue] != [llength $failed_names]} {
            puts stderr "error: --rerun-failed: the record's failed runs ([join $failed_names {, }]) are not all in this plan (--corners?)"
            exit 2
        }
    }
    set total [llength $queue]
    if {[info exists ::unbuilt]} {
        puts "wireload: rows whose bench the configuration lacks, not run: [join $::unbuilt {, }]"
    }
    puts "wireload: $total runs of signoff sim with wire_c = $::wire_c (corners [join [dict get $opts corners] {, }]), up to [dict get $opts jobs] at once, in [dict get $opts out]"
    foreach run $queue {
        puts "  [dict get $run name]"
    }
    if {[dict get $opts dry]} { exit 0 }
    foreach tool {signoff ngspice bash} {
        if {[auto_execok $tool] eq ""} { puts stderr "error: missing tool $tool"; exit 2 }
    }
    file mkdir [file join [dict get $opts out] logs]
    set commit $::commit
    set changes [expr {[string trim [exec git status --porcelain --untracked-files=no]] eq "" ? "none" : "uncommitted changes"}]
    set started [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S UTC} -timezone :UTC]
    set t0 [clock milliseconds]
    set results $kept
    set running {}
    set done 0
    set next 0
    while {$next < min($total, [dict get $opts jobs])} { start_run $next; incr next }
    if {$total > 0} { vwait ::finished }
    set wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set cpu 0.0
    foreach run $results { if {[dict get $run cpu_s] > 0} { set cpu [expr {$cpu + [dict get $run cpu_s]}] } }
    set ended [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S UTC} -timezone :UTC]
    if {[dict get $opts rerun]} {
        # The sweep's own start, commit and wall time stay; the rerun is listed after it.
        set sweep $earlier
        dict set sweep runs $results
        dict set sweep cpu_s [format %.1f $cpu]
        set rerun [dict create started $started ended $ended commit $commit changes $changes wall_s $wall \
            runs [lmap r $queue {dict get $r name}]]
        dict set sweep reruns [concat [dict get $earlier reruns] [list $rerun]]
    } else {
        set sweep [dict create started $started ended $ended \
            commit $commit changes $changes config $config jobs [dict get $opts jobs] wall_s $wall \
            cpu_s [format %.1f $cpu] runs $results reruns {}]
    }
    write_sweep [file join [dict get $opts out] sweep.json] $sweep
    set failed [llength [lsearch -all -index 1 -exact [lmap r $results {list x [dict get $r status]}] failed]]
    puts "wireload: $total runs[expr {[dict get $opts rerun] ? " again" : ""}], $failed of [llength $results] failed; wall ${wall} s, processor [format %.0f $cpu] s; [file join [dict get $opts out] sweep.json]"
    exit [expr {$failed > 0}]
}
