# The run-folder library: the readers of a whole signoff run folder (report.json and other JSON,
# spec/values.csv, spec/BENCH/POINT/ folders and their command.log figures, the run's record), the
# rows of the limits file and their points, the number checks and formats, the margin and limit
# text, the limits file and the configuration read as TOML, and the output through a temporary
# file. Sourced by scripts/wireload_report.tcl (the wire-load report) and scripts/datasheet.tcl
# (the datasheet); procedures only, no main body.
# read_json and read_toml_setup need the package json, which both scripts require.

# ------------------------------------------------------------------------------- checks and files
proc is_number {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

proc need_number {s what} {
    if {![is_number $s]} { error "$what: '$s' is not a number" }
    return $s
}

proc read_text {path what} {
    if {![file isfile $path]} { error "no $what: $path" }
    if {[catch {open $path r} f]} { error "can't read $what: $path: $f" }
    set text [read $f]
    close $f
    return $text
}

proc need_dir {path what} {
    if {![file isdirectory $path]} { error "no $what: $path" }
    return $path
}

proc read_json {path what} {
    set text [read_text $path $what]
    if {[catch {json::json2dict $text} d]} { error "$path: not JSON: $d" }
    return $d
}

# ------------------------------------------------------------------------------- the setup
# The limits file and the configuration (with the files that its include names), read by Python's
# TOML reader. Returns a dict:
#   corners  a list of dicts, one a corner of the limits file: its name, process, vdd and temp,
#            and rfac, cfac and wire_c from its params (all but the name as text), each only
#            where the corner gives it
#   rows     a list of dicts, one a spec of the limits file: name, figure, unit, about, at (KEY ->
#            list of values), corners (a list, empty for all), stretch (0/1) and min and/or max
#   name     the configuration's name (its file name without the extension when it gives none)
#   benches  a dict bench name -> {cells 0/1}, cells 1 when the bench names cells
#   own_rows a list of dicts, one a [[spec]] of the configuration itself (the project's own rows
#            beside the specification's): name, figure, unit, about, min and/or max
# Fails on a missing file or when the reader fails (the reader's message in the error); the
# callers check the contents.
proc read_toml_setup {limits config} {
    set script {
import json, sys, tomllib, pathlib
lim = tomllib.loads(pathlib.Path(sys.argv[1]).read_text())
top = tomllib.loads(pathlib.Path(sys.argv[2]).read_text())
parts = [top]
inc = top.get("include")
for name in ([inc] if isinstance(inc, str) else inc or []):
    parts.append(tomllib.loads(pathlib.Path(name).read_text()))
out = {"corners": [], "rows": [], "benches": {}, "name": top.get("name", pathlib.Path(sys.argv[2]).stem)}
for c in lim.get("corner", []):
    corner = {"name": c["name"]} if "name" in c else {}
    for k in ("process", "vdd", "temp"):
        if k in c:
            corner[k] = str(c[k])
    for k in ("rfac", "cfac", "wire_c"):
        if k in c.get("params", {}):
            corner[k] = str(c["params"][k])
    out["corners"].append(corner)
for s in lim.get("spec", []):
    at = {k: [str(x) for x in (v if isinstance(v, list) else [v])] for k, v in s.get("at", {}).items()}
    row = {"name": s["name"], "figure": s["figure"], "unit": s.get("unit", ""), "about": s.get("about", ""),
           "at": at, "corners": s.get("corners", []), "stretch": 1 if s.get("stretch") else 0}
    for k in ("min", "max"):
        if k in s:
            row[k] = repr(float(s[k]))
    out["rows"].append(row)
for part in parts:
    for b in part.get("bench", []):
        out["benches"][b["name"]] = {"cells": 1 if b.get("cell") else 0}
# the configuration's own rows (its [[spec]] entries beside the limits file's): name, figure,
# unit, about and its bound, as text
out["own_rows"] = []
for s in top.get("spec", []):
    row = {"name": s["name"], "figure": s["figure"], "unit": s.get("unit", ""), "about": s.get("about", ""),
           "corners": s.get("corners", []), "at": 1 if s.get("at") else 0}
    for k in ("min", "max"):
        if k in s:
            row[k] = repr(float(s[k]))
    out["own_rows"].append(row)
print(json.dumps(out))
}
    foreach {path what} [list $limits "limits file" $config "configuration"] {
        if {![file isfile $path]} { error "no $what: $path" }
    }
    if {[catch {exec python3 -c $script $limits $config 2>@1} text]} { error "reading $limits and $config: $text" }
    return [json::json2dict $text]
}

# ------------------------------------------------------------------------------- rows and points
proc row_bench {row} { return [lindex [split [dict get $row figure] .] 0] }
proc row_corners {setup row} {
    set rc [dict get $row corners]
    if {$rc eq {}} { set rc [lmap c [dict get $setup corners] {dict get $c name}] }
    return $rc
}

# Two values of a point are the same: as numbers when both are, else as text.
proc same_value {a b} {
    if {[is_number $a] && [is_number $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-300)}]
    }
    return [expr {$a eq $b}]
}

# Two points (KEY VALUE lists) are the same: the same keys, the same values; wire_c is left out.
proc same_point {a b} {
    set da [dict remove [dict create {*}$a] wire_c]
    set db [dict remove [dict create {*}$b] wire_c]
    if {[lsort [dict keys $da]] ne [lsort [dict keys $db]]} { return 0 }
    dict for {k v} $da { if {![same_value $v [dict get $db $k]]} { return 0 } }
    return 1
}

proc point_text {corner point} {
    set words [list $corner]
    foreach {k v} $point { lappend words "$k=$v" }
    return [join $words " "]
}

# "tt temp=-40.0 wire_c=3e-16" -> {corner tt point {temp -40.0} wire_c 3e-16} (wire_c "" when absent).
proc parse_where {where} {
    set words [regexp -all -inline {\S+} $where]
    if {![llength $words]} { error "empty" }
    set point {}
    set wire ""
    foreach word [lrange $words 1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> k v]} { error "'$word' is not KEY=VALUE" }
        if {$k eq "wire_c"} { set wire $v } else { lappend point $k $v }
    }
    return [dict create corner [lindex $words 0] point $point wire_c $wire]
}

# ------------------------------------------------------------------------------- the run folder
# spec/values.csv of a run: a list of {row corner point wire_c value line}.
proc read_values {path} {
    set text [read_text $path "values file"]
    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path: the first line is not 'row,where,value,unit,netlist'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} { continue }
        set cells [split $line ,]
        if {[llength $cells] != 5} { error "$path line $n: not five cells: $line" }
        lassign $cells row where value unit netlist
        if {[catch {parse_where $where} w]} { error "$path line $n: the place '$where': $w" }
        lappend out [dict create row $row corner [dict get $w corner] point [dict get $w point] \
            wire_c [dict get $w wire_c] value [string trim $value] line $n]
    }
    return $out
}

# "name = value" lines of a bench's command.log, as a dict; "#" lines are comments.
proc read_figures {path} {
    set figures {}
    foreach line [split [read_text $path "bench log"] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> k v]} { dict set figures $k $v }
    }
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} { error "$path prints no $name" }
    return [need_number [dict get $figures $name] "$path: $name"]
}

# The folder of a bench's point under SPEC (spec/BENCH/POINT): POINT is CORNER, or
# CORNER_KEY_VALUE..., with or without wire_c; matched by corner and values as numbers.
proc parse_point_dir {name} {
    if {![regexp {^([^_]+)(?:_(.*))?$} $name -> corner rest]} { return {} }
    set point {}
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*?)_([-+]?[0-9.][0-9.eE+-]*)(?:_(.*))?$} $rest -> k v rest]} { return {} }
        lappend point $k $v
    }
    return [list $corner $point]
}

proc point_dir {spec bench corner point} {
    set parent [file join $spec $bench]
    need_dir $parent "folder of bench $bench"
    set hits {}
    foreach d [lsort [glob -nocomplain -type d -directory $parent -tails *]] {
        set p [parse_point_dir $d]
        if {$p eq {}} { continue }
        if {[lindex $p 0] eq $corner && [same_point [lindex $p 1] $point]} { lappend hits [file join $parent $d] }
    }
    if {![llength $hits]} { error "no folder of bench $bench at [point_text $corner $point] under $parent" }
    if {[llength $hits] > 1} { error "two folders of bench $bench at [point_text $corner $point]: [join $hits {, }]" }
    return [lindex $hits 0]
}

# The record of a whole signoff run (make signoff): commit, changes, started, ended, exit.
proc read_record {path} {
    set rec {}
    foreach line [split [read_text $path "record of the base run"] \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^(commit|changes|started|ended|exit) (.+)$} $line -> k v]} { error "$path: unread line '$line'" }
        dict set rec $k [string trim $v]
    }
    foreach k {commit changes started ended exit} {
        if {![dict exists $rec $k]} {
            error "$path has no '$k' line[expr {$k in {ended exit} ? { (the run has not ended)} : {}}]"
        }
    }
    if {![regexp {^[0-9]+$} [dict get $rec exit]]} { error "$path: exit '[dict get $rec exit]' is not a number" }
    return $rec
}

# ------------------------------------------------------------------------------- numbers
proc num {x} {
    if {$x == 0} { return 0 }
    set a [expr {abs($x)}]
    if {$a >= 1e4} { return [format %.0f $x] }
    if {$a >= 1e-3} { return [format %.4g $x] }
    return [format %.3e $x]
}

proc signed {x} {
    set s [num $x]
    if {$x > 0} { return "+$s" }
    return $s
}

proc limit_text {row} {
    set unit [expr {[dict get $row unit] ne "" ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} { lappend parts ">= [num [dict get $row min]]$unit" }
    if {[dict exists $row max]} { lappend parts "<= [num [dict get $row max]]$unit" }
    return [join $parts " and "]
}

# The margin of VALUE against ROW's limit, in the row's unit, positive when met (max - value,
# value - min; the nearer limit when there are both), and its share of |limit| in % ("" when the
# limit is 0).
proc margin {row value} {
    set best ""
    foreach {k sign} {max 1 min -1} {
        if {![dict exists $row $k]} { continue }
        set lim [dict get $row $k]
        set m [expr {$sign * ($lim - $value)}]
        if {$best eq "" || $m < [lindex $best 0]} { set best [list $m $lim] }
    }
    lassign $best m lim
    set share [expr {$lim == 0 ? "" : 100.0 * $m / abs($lim)}]
    return [list $m $share]
}

# ------------------------------------------------------------------------------- output
# Write TEXT to PATH through a temporary file beside it.
proc write_atomic {path text} {
    set dir [file dirname $path]
    if {![file isdirectory $dir]} { error "no folder for the output: $dir" }
    set tmp "$path.tmp[pid]"
    set f [open $tmp w]
    puts -nonewline $f "$text\n"
    close $f
    file rename -force $tmp $path
}
