#!/usr/bin/env tclsh
# The datasheet (make datasheet): docs/datasheet.md from the last whole signoff run, and every row
# of the limits file on stdout, one line each.
#
#   tclsh scripts/datasheet.tcl --run build/signoff/deltatile --record build/signoff/deltatile.run
#                               --out docs/datasheet.md [--limits signoff/deltatile.limits.toml]
#                               [--config signoff/deltatile.toml] [--pending signoff/pending]
#                               --name NAME [--sources DIR]
#
# NAME is the run's name (say, W8): a datasheet names its run by name, by the commit and by the
# dates of its record, never by a folder, and it is refused when NAME is missing, empty, more than
# one line, or holds a '/' or a '\' (a path). No path of the machine appears in the datasheet:
# the plots are linked relative to the datasheet itself, which must therefore be written inside
# the sources' tree (below), as docs/datasheet.md is.
#
# The run is the folder of a whole signoff run (report.json, spec/values.csv and spec/BENCH/POINT/
# with each bench's command.log); the record is the one that `make signoff` writes beside it
# (commit, changes, started, ended, exit). The rows and corners come from the limits file, the
# configuration's name (the first part of a pending key) from the configuration, the reasons of
# unmet rows from the pending list (key NAME:spec:ROW). The design's own part (features, block
# diagram, pins, register map, plots) is read from the sources under DIR (default: the project's
# root): README.md, rtl/regs.sv (the register map, its comment block), rtl/deltatile_ctrl.sv (the
# logic's ports), docs/blocks.md (the analog core's ports), docs/noise.md (its title, cited) and
# docs/plots/*.png with the titles under which README.md shows them.
#
# Each row's figure is the worst over the corners and points at which the limits file runs it (the
# least for a min row, the greatest for a max row: the one of least margin), with the margin to
# the limit, positive when met, and where it was found. Its source follows the bench (ring, loop,
# duty, power: transistors; step: transistors and model; model: model; logic: logic in Icarus and Verilator,
# its loops closed around the model with the typical corner's parameters; flow: the OpenROAD flow
# of the routed logic). The logic and flow benches take no transistor corner (the limits file runs
# their rows at tt alone): a logic row's corner is given as none, and a flow row's as the Liberty
# corner that its figure is timed at (setup and hold slack at slow: the asap7 platform's SS
# Liberty, 0.63 V, 100 C; at fast: its FF Liberty, 0.77 V, 0 C; the routing violations and the
# derate: the routed design, the derate measured at both). A row is unmet when its margin is
# negative; the verdict is signoff's own, taken from report.json and printed as it stands.
#
# It stops with a message and exit 1, printing no row and writing nothing, when something it needs
# is missing or unreadable: the run folder, report.json, values.csv, the record, the limits file,
# the configuration, the pending list, a row with no figure at one of its corners or points, a
# figure that is not a number, a value at a point that the limits file does not run, a bench log
# or a figure that the power or flow table needs (the flow's point folder among them), a line of
# the register map that does not parse, a port with no meaning here, a plot that README.md does
# not title, an output outside the sources' tree. Exit 2 for a bad argument (a missing or bad
# --name among them). The output is written to a temporary file beside it, then renamed. Paths
# are taken from the project's root.
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts wireload_common.tcl]
# The readers of a signoff run folder (values.csv, report.json, the record, bench logs, point
# folders), the number checks and formats and the margin and limit text, shared with the wire-load
# report.
source [file join $root scripts runfolder.tcl]

proc usage {} {
    return "usage: tclsh scripts/datasheet.tcl --run DIR --record FILE --out FILE --name NAME \[--limits FILE\] \[--config FILE\] \[--pending FILE\] \[--sources DIR\]"
}

# ------------------------------------------------------------------------------- the setup
# The limits file (corners, rows) and the configuration (its name, its benches), read by Python's
# TOML reader. Every corner must give process, vdd, temp and the params rfac, cfac and wire_c.
proc read_setup {limits config} {
    set setup [read_toml_setup $limits $config]
    # A corner that gives no name is named "".
    dict set setup corners [lmap c [dict get $setup corners] {dict merge {name ""} $c}]
    if {![llength [dict get $setup corners]]} { error "the limits file $limits has no corner" }
    if {![llength [dict get $setup rows]]} { error "the limits file $limits has no row" }
    foreach c [dict get $setup corners] {
        foreach k {process vdd temp rfac cfac wire_c} {
            if {![dict exists $c $k]} { error "corner '[dict get $c name]' of $limits has no $k" }
        }
        foreach k {vdd temp rfac cfac wire_c} { need_number [dict get $c $k] "corner [dict get $c name] of $limits: $k" }
    }
    set names [lmap c [dict get $setup corners] {dict get $c name}]
    foreach row [dict get $setup rows] {
        set name [dict get $row name]
        if {![dict exists $row min] && ![dict exists $row max]} { error "row $name has no limit" }
        if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $row figure]]} {
            error "row $name: figure '[dict get $row figure]' is not BENCH.NAME"
        }
        foreach c [dict get $row corners] {
            if {$c ni $names} { error "row $name runs at corner '$c', which $limits does not define" }
        }
        set bench [row_bench $row]
        if {![dict exists $setup benches $bench]} { error "row $name: the configuration $config has no bench $bench" }
        source_of $bench
    }
    return $setup
}

proc corner_of {setup name} {
    foreach c [dict get $setup corners] { if {[dict get $c name] eq $name} { return $c } }
    error "no corner $name"
}

# Where a row's figure comes from, by its bench.
proc source_of {bench} {
    set sources {
        ring "transistors (schematic)" loop "transistors (schematic)" duty "transistors (schematic)"
        power "transistors (schematic)" step "transistors and model" model "model"
        logic "logic (Icarus and Verilator, typical corner's model parameters)" flow "flow (OpenROAD, routed logic)"
    }
    if {![dict exists $sources $bench]} { error "bench $bench: no source is known for its figures" }
    return [dict get $sources $bench]
}

# Where a row's figure stands: the corner and point of the limits file (ring, loop, duty, power,
# step, model), none for the logic bench (Icarus, no transistor corner), and for the flow the
# Liberty corner at which the figure is timed. The Liberty corners are the asap7 platform's own, as
# flow/config.mk takes them (SLOW_LIB_FILES its WC set, FAST_LIB_FILES its BC set) and as their
# files state them (operating conditions PVT_0P63V_100C and PVT_0P77V_0C); the typical set
# (PVT_0P7V_25C) gives the logic's power alone.
set ::liberty_slow "SS Liberty, 0.63 V, 100 C"
set ::liberty_fast "FF Liberty, 0.77 V, 0 C"
proc where_of {row corner point} {
    switch -- [row_bench $row] {
        logic { return "no transistor corner" }
        flow {
            set f [dict get $row figure]
            if {[string match *_slow_* $f]} { return $::liberty_slow }
            if {[string match *_fast_* $f]} { return $::liberty_fast }
            return "routed design, [lindex [split $::liberty_slow ,] 0] and [lindex [split $::liberty_fast ,] 0]"
        }
    }
    return [point_text $corner $point]
}

# Figures that are estimates, and why (the noise estimate's document is cited by its title).
set ::estimate_figures {model.jitter_ps}

# ------------------------------------------------------------------------------- the run
# The pending list: key -> reason. '#' lines and blank lines are comments; any other line is
# KEY REASON, and a key with no reason fails.
proc read_pending {path} {
    set out {}
    set n 0
    foreach line [split [read_text $path "pending list"] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $t -> key reason]} { error "$path line $n: no reason after '$t'" }
        dict set out $key $reason
    }
    return $out
}

# The pending reason of row ROW of configuration NAME ("" when none): keys NAME:spec:ROW, with *
# allowed in NAME and ROW, and NAME-VARIANT for NAME.
proc pending_reason {pending name row} {
    dict for {key reason} $pending {
        set parts [split $key :]
        if {[llength $parts] != 3 || [lindex $parts 1] ne "spec"} { continue }
        lassign $parts kname - krow
        if {![string match $kname $name] && ![string match "$kname-*" $name]} { continue }
        if {[string match $krow $row]} { return $reason }
    }
    return ""
}

# The first sentence of TEXT: up to the first full stop followed by a space, or all of it.
proc first_sentence {text} {
    set text [string trim $text]
    if {[regexp -indices {\.\s} $text at]} { return [string range $text 0 [lindex $at 0]] }
    return $text
}

# The configuration's own rows (beside the specification's, in its own [[spec]] entries): one
# sentence with each row's bound and its figures in values.csv, "" when it has none. A row of its
# own with an `at` and no figure fails. A row run at the corners alone (no `at`) takes each
# corner's figure from values.csv or, where that holds none (signoff writes no value of a row
# that has a run without one), from the figure that the bench printed in the run (its
# command.log, named so), and names each corner with no figure; a row with such a corner or a
# figure past its bound is said unmet, with the first sentence of its pending reason (PENDING, the
# pending list's rows, NAME the configuration's). RUN: the run's folder.
proc own_rows_md {setup csv {pending {}} {name ""} {run ""}} {
    set ::own_unmet {}
    set rows [dict get $setup own_rows]
    if {$rows eq {}} { return "" }
    set parts {}
    set values [read_values $csv]
    foreach r $rows {
        set rname [dict get $r name]
        set bound [expr {[dict exists $r min] ? "at least [fig [dict get $r min]]" : "at most [fig [dict get $r max]]"}]
        set unit [dict get $r unit]
        set unmet 0
        set missing {}
        if {[dict get $r at]} {
            set figs [own_row_figures $setup $csv $rname]
            set shown "[join [lmap f $figs {fig $f}] {, }] $unit"
        } else {
            set corners [dict get $r corners]
            if {![llength $corners]} { set corners [lmap c [dict get $setup corners] {dict get $c name}] }
            set figs {}
            set cells {}
            lassign [split [dict get $r figure] .] bench fname
            foreach c $corners {
                set here [lmap v $values {expr {[dict get $v row] eq $rname && [dict get $v corner] eq $c ? [dict get $v value] : [continue]}}]
                if {[llength $here]} {
                    set f [need_number [lindex $here 0] "$csv: $rname at $c"]
                    lappend figs $f
                    lappend cells "[fig $f] $unit ($c)"
                    continue
                }
                set f ""
                if {$run ne "" && ![catch {bench_figures $run $bench $c {}} got]} {
                    lassign $got log printed
                    if {[dict exists $printed $fname]} { set f [need_number [dict get $printed $fname] "$log: $fname"] }
                }
                if {$f ne ""} {
                    lappend figs $f
                    lappend cells "[fig $f] $unit ($c, as the bench printed it)"
                } else {
                    lappend missing $c
                }
            }
            set shown [join $cells {, }]
            if {[llength $missing]} {
                append shown [expr {[llength $cells] ? "; " : ""}]
                append shown "no figure at [join $missing {, }]"
                set unmet 1
            }
        }
        set text "$rname ([dict get $r about]; $bound $unit): $shown"
        foreach f $figs {
            if {[dict exists $r min] && $f < [dict get $r min] || [dict exists $r max] && $f > [dict get $r max]} { set unmet 1 }
        }
        if {$unmet} {
            lappend ::own_unmet $rname
            set reason [pending_reason $pending $name $rname]
            append text [expr {$reason ne "" ? ", unmet; pending: [first_sentence $reason]" : ", unmet; not on the pending list"}]
        }
        lappend parts $text
    }
    return "The project's own rows, beside the specification's (signoff/deltatile.toml's \[\[spec\]\] entries, judged in the same run): [join $parts {; }]."
}

# The figures of the configuration's own row NAME in values.csv (every corner and point it ran at);
# fails when the row is not the configuration's or has no figure.
proc own_row_figures {setup csv name} {
    if {$name ni [lmap r [dict get $setup own_rows] {dict get $r name}]} { error "$name is not a row of the configuration's own" }
    set figs [lmap v [read_values $csv] {expr {[dict get $v row] eq $name ? [need_number [dict get $v value] "$csv: $name"] : [continue]}}]
    if {$figs eq {}} { error "$csv: the configuration's own row $name has no figure" }
    return $figs
}

# The values of every row at every corner and point that the limits file runs it at, from
# values.csv: row name -> list of {corner point value}, in the limits file's order. A missing
# value, a value that is not a number, two values of one point that disagree, a value at a point
# that the limits file does not run, or at another wire load than its corner's, fail.
proc row_values {setup csv} {
    set values [read_values $csv]
    set expected {}
    foreach row [dict get $setup rows] {
        set list {}
        foreach corner [row_corners $setup $row] {
            foreach point [at_points [dict get $row at]] { lappend list [list $corner $point ""] }
        }
        dict set expected [dict get $row name] $list
    }
    foreach v $values {
        set name [dict get $v row]
        set where "$csv line [dict get $v line]: row $name at [point_text [dict get $v corner] [dict get $v point]]"
        if {![dict exists $expected $name]} {
            # a row of the configuration's own (the project's, beside the specification's) is
            # listed apart (own_rows_md), not in the specification's table
            if {$name in [lmap r [dict get $setup own_rows] {dict get $r name}]} { continue }
            error "$csv line [dict get $v line]: row $name is not in the limits file"
        }
        need_number [dict get $v value] "$where: the figure"
        set w [dict get $v wire_c]
        if {$w ne ""} {
            set cw [dict get [corner_of $setup [dict get $v corner]] wire_c]
            if {![same_value $w $cw]} { error "$where: wire_c is $w, not the corner's $cw" }
        }
        set list [dict get $expected $name]
        set hit -1
        set i 0
        foreach e $list {
            if {[lindex $e 0] eq [dict get $v corner] && [same_point [lindex $e 1] [dict get $v point]]} { set hit $i; break }
            incr i
        }
        if {$hit < 0} { error "$where: not a corner and point at which the limits file runs the row" }
        set old [lindex $list $hit 2]
        if {$old ne "" && ![same_value $old [dict get $v value]]} { error "$where: two values, $old and [dict get $v value]" }
        lset list $hit 2 [dict get $v value]
        dict set expected $name $list
    }
    dict for {name list} $expected {
        foreach e $list {
            if {[lindex $e 2] eq ""} {
                error "row $name has no figure at [point_text [lindex $e 0] [lindex $e 1]] in $csv"
            }
        }
    }
    return $expected
}

# The worst of a row's values (the least margin; the first of equal ones) and its best.
proc worst_best {row list} {
    set worst {}
    set best {}
    foreach e $list {
        set m [lindex [margin $row [lindex $e 2]] 0]
        if {$worst eq {} || $m < [lindex $worst 3]} { set worst [list {*}$e $m] }
        if {$best eq {} || $m > [lindex $best 3]} { set best [list {*}$e $m] }
    }
    return [list $worst $best]
}

# The point folder of BENCH at CORNER POINT in the run, and the figures that its command.log prints.
proc bench_figures {run bench corner point} {
    set dir [point_dir [file join $run spec] $bench $corner $point]
    set log [file join $dir command.log]
    return [list $log [read_figures $log]]
}

# The pump's control window at CORNER's own point and the frequency of every band that some channel
# picks at its two ends: the model bench's parameters in the run (spec/model/CORNER/model_params.json,
# its ring curves at five control voltages from vc_lo to vc_hi). Returns a dict: vc_lo, vc_hi and
# bands, a list of {band f_lo_hz f_hi_hz} in band order. Fails on a missing or garbled file, a
# window that does not rise, or no band measured over the window.
proc control_window {run corner} {
    set dir [point_dir [file join $run spec] model $corner {}]
    set path [file join $dir model_params.json]
    set d [read_json $path "the model bench's parameters at $corner"]
    foreach k {vc_lo vc_hi bands} {
        if {![dict exists $d $k]} { error "$path has no $k" }
    }
    set lo [need_number [dict get $d vc_lo] "$path: vc_lo"]
    set hi [need_number [dict get $d vc_hi] "$path: vc_hi"]
    if {!($lo < $hi)} { error "$path: vc_lo $lo is not below vc_hi $hi" }
    set bands {}
    foreach b [dict get $d bands] {
        if {$b eq "null" || ![dict exists $b vctrl] || [llength [dict get $b vctrl]] < 3} { continue }
        set vs [dict get $b vctrl]
        set fs [dict get $b f_hz]
        if {[llength $fs] != [llength $vs]} { error "$path: band [dict get $b band]: vctrl and f_hz differ in length" }
        if {abs([lindex $vs 0] - $lo) > 1e-3 || abs([lindex $vs end] - $hi) > 1e-3} {
            error "$path: band [dict get $b band]'s curve does not run from vc_lo to vc_hi"
        }
        lappend bands [list [dict get $b band] [need_number [lindex $fs 0] "$path: f_hz"] [need_number [lindex $fs end] "$path: f_hz"]]
    }
    if {![llength $bands]} { error "$path: no band measured over the window" }
    return [dict create vc_lo $lo vc_hi $hi bands $bands]
}

# The hop that the datasheet gives as one that leaves a band's window, from the control window at a
# corner (a control_window dict): in the band that reaches highest at vc_hi within the channels'
# top FTOP, a 5 % hop up from 3 % below that frequency (both ends rounded to 10 MHz), so that it
# ends above it. Returns {band f0_hz f1_hz f_hi_hz}.
proc hop_outside {w ftop} {
    set best {}
    foreach b [dict get $w bands] {
        lassign $b band flo fhi
        if {1.0185 * $fhi <= $ftop && ($best eq {} || $fhi > [lindex $best 2])} { set best $b }
    }
    if {$best eq {}} { error "no band's window ends low enough under $ftop Hz for a hop out of it" }
    lassign $best band flo fhi
    set f0 [expr {round(0.97 * $fhi / 1e7) * 1e7}]
    set f1 [expr {round(1.05 * $f0 / 1e7) * 1e7}]
    if {!($f0 > $flo && $f1 > $fhi)} { error "band $band: the hop from $f0 to $f1 Hz does not start inside its window and end above it" }
    return [list $band $f0 $f1 $fhi]
}

# The settling of every 5 % hop within one band at CORNER's own point: the model bench's
# settle_hops.csv in the run (model/figures.py, a row a hop: band, icode, from_ghz, to_ghz,
# reach_lo_ghz, reach_hi_ghz, settle_ns, empty for a hop that did not settle). Returns a dict:
# hops, slow (the hops over LIMIT_NS or not settled), unsettled, edge (over the slow hops, the
# largest distance of a slow hop's channel nearer an end from that end, as a share of the band's
# reach: every slow hop has a channel within edge of an end; 0 with no slow hop), inner_ns (the
# longest settling of the hops whose two channels both lie farther in than edge) and slowest (a
# {band from to settle_ns} of the slowest hop, settle_ns empty when it did not settle). Fails on a
# missing file, a wrong header, a short row or a garbled number, or no hop.
proc hop_settling {run corner {limit_ns 1000.0}} {
    set path [file join [point_dir [file join $run spec] model $corner {}] settle_hops.csv]
    set lines [split [string trim [read_text $path "the model bench's hops at $corner"]] \n]
    set want "band,icode,from_ghz,to_ghz,reach_lo_ghz,reach_hi_ghz,settle_ns"
    if {[lindex $lines 0] ne $want} { error "$path: the header is not '$want'" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set c [split $line ,]
        if {[llength $c] != 7} { error "$path: a row of [llength $c] fields, not 7: $line" }
        lassign $c band icode f0 f1 lo hi t
        foreach v [list $f0 $f1 $lo $hi] { need_number $v "$path: $line" }
        if {$t ne ""} { need_number $t "$path: $line" }
        if {!($hi > $lo)} { error "$path: the band's reach does not rise: $line" }
        set p0 [expr {($f0 - $lo) / ($hi - $lo)}]
        set p1 [expr {($f1 - $lo) / ($hi - $lo)}]
        # the inner channel's distance from the band's nearer end
        set d [expr {min(min($p0, $p1), 1.0 - max($p0, $p1))}]
        lappend rows [list $band $f0 $f1 $t $d]
    }
    if {![llength $rows]} { error "$path: no hop" }
    set slow [lsearch -all -inline -index 3 -regexp $rows {^$}]
    set unsettled [llength $slow]
    foreach r $rows { if {[lindex $r 3] ne "" && [lindex $r 3] > $limit_ns} { lappend slow $r } }
    set edge 0.0
    foreach r $slow { set edge [expr {max($edge, [lindex $r 4])}] }
    set inner_ns 0.0
    foreach r $rows {
        if {[lindex $r 4] > $edge} {
            if {[lindex $r 3] eq ""} { error "$path: a hop farther in than every slow hop did not settle" }
            set inner_ns [expr {max($inner_ns, [lindex $r 3])}]
        }
    }
    set slowest {}
    foreach r $slow {
        if {$slowest eq {} || [lindex $r 3] eq "" && [lindex $slowest 3] ne "" \
                || [lindex $r 3] ne "" && [lindex $slowest 3] ne "" && [lindex $r 3] > [lindex $slowest 3]} { set slowest $r }
    }
    return [dict create hops [llength $rows] slow [llength $slow] unsettled $unsettled edge $edge inner_ns $inner_ns \
        slowest [lrange $slowest 0 3]]
}

# The words on every 5 % hop within one band, from hop_settling at each corner (a dict by corner).
proc hop_text {hs} {
    set parts {}
    dict for {corner h} $hs {
        set t "at $corner [dict get $h slow] of [dict get $h hops] hops take longer than 1 us"
        if {[dict get $h slow]} {
            lassign [dict get $h slowest] band f0 f1 ns
            set took [expr {$ns eq "" ? "not settled" : "[format %.0f $ns] ns"}]
            append t " (the slowest band $band, [format %.3f $f0] to [format %.3f $f1] GHz, $took),\
                each with a channel within [format %.0f [expr {100 * [dict get $h edge]}]] % of its band's reach from an end,\
                and every hop with both channels farther in settles within [format %.0f [dict get $h inner_ns]] ns"
        } else {
            append t " (the slowest [format %.0f [dict get $h inner_ns]] ns)"
        }
        lappend parts $t
    }
    return "over every 5 % hop within one band (the project's row settle_hops, model): [join $parts {; }]"
}

# ------------------------------------------------------------------------------- numbers
# A figure as printed in the datasheet: five significant digits (signoff's own table's).
proc fig {x} {
    if {$x == 0} { return 0 }
    return [format %.5g $x]
}
# A or B by COND, as text (expr's ?: would turn "+0.5" or "0x00" into a number).
proc pick {cond a b} { if {[uplevel 1 [list expr $cond]]} { return $a } else { return $b } }
proc with_unit {text unit} { return [pick {$unit eq ""} $text "$text $unit"] }

# ------------------------------------------------------------------------------- the sources
# The register map: the comment block of regs.sv that follows its 'Register map' line, up to the
# first blank comment line after its entries. Each line is a register (an address, or a range of
# addresses, then a name, then its first field), a further field of the last register (its bits
# first), or the continuation of the last field's text (indented past the fields). A field is
# [BITS] [NAME] RESET MEANING, where RESET is (ro) (read-only), a number, a parameter of the module
# (with its value in parentheses or not; the value is the parameter's, and the two must agree) or
# a file of the project with the table that sets it (rtl/... , with a remark in parentheses). A
# field with no name is the whole register's. Any other line fails.
# Returns a list of registers {addr LO hi HI name NAME fields {{bits B name N reset R meaning M} ...}}.
proc parse_regs {text {sources .}} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^//\s*Register map\M}]
    if {$start < 0} { error "no 'Register map' line in the comment block" }
    set params [verilog_params $text]
    set regs {}
    set n $start
    set started 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        incr n
        set lineno [expr {$n + 1}]
        if {[regexp {^//\s*$} $line]} {
            if {$started} { break }
            continue
        }
        if {![regexp {^//( *)(\S.*)$} $line -> indent body]} { error "line $lineno of the register map is not a comment: $line" }
        set body [string trimright $body]
        set indent [string length $indent]
        if {[regexp {^(0x[0-9A-Fa-f]+)(?:\s+\.\.\s+(0x[0-9A-Fa-f]+))?\s+([A-Z][A-Z0-9_]*(?:\s+\.\.\s+[A-Z][A-Z0-9_]*)?)\s+(\[.*)$} $body -> lo hi name field]} {
            set started 1
            lappend regs [dict create addr $lo hi $hi name [regsub -all {\s+} $name " "] fields [list [list $lineno $field]]]
        } elseif {$started && $indent < 40 && [string index $body 0] eq "\["} {
            set r [lindex $regs end]
            dict lappend r fields [list $lineno $body]
            lset regs end $r
        } elseif {$started && $indent >= 24} {
            set r [lindex $regs end]
            set fields [dict get $r fields]
            lset fields end 1 "[lindex $fields end 1] $body"
            dict set r fields $fields
            lset regs end $r
        } else {
            error "line $lineno of the register map does not parse: $line"
        }
    }
    if {![llength $regs]} { error "the register map holds no register" }
    set out {}
    foreach r $regs {
        set fields {}
        foreach f [dict get $r fields] {
            lassign $f lineno body
            if {[catch {parse_field $body $params $sources} parsed]} {
                error "line $lineno of the register map ([dict get $r name]): $parsed"
            }
            if {[dict get $parsed name] eq ""} { dict set parsed name [dict get $r name] }
            lappend fields $parsed
        }
        dict set r fields $fields
        lappend out $r
    }
    return $out
}

# One field's text: [BITS] [NAME] RESET MEANING.
proc parse_field {body params sources} {
    if {![regexp {^\[(\d+(?::\d+)?)\]\s+(.*)$} $body -> bits rest]} { error "no \[bits\] in '$body'" }
    # NAME then RESET, or RESET alone: a first word that is an identifier and not a parameter of the
    # module is the field's name.
    set name ""
    if {[regexp {^([A-Z][A-Z0-9_]*)\s+(.*)$} $rest -> first tail] && ![dict exists $params $first]} {
        set name $first
        set rest $tail
    }
    if {[catch {parse_reset $rest $params $sources} r]} { error "$r in '$body'" }
    return [dict create bits "\[$bits\]" name $name reset [lindex $r 0] meaning [lindex $r 1] value [lindex $r 2]]
}

# RESET MEANING -> {reset-as-shown meaning reset-in-words}.
proc parse_reset {text params sources} {
    set text [regsub -all {\s+} [string trim $text] " "]
    if {[regexp {^\(ro\) (\S.*)$} $text -> meaning]} { return [list "read-only" $meaning "read-only"] }
    if {[regexp {^(\d+) (\S.*)$} $text -> v meaning]} { return [list [scan $v %d] $meaning "reset [scan $v %d]"] }
    if {[regexp {^([A-Z][A-Z0-9_]*)(?: \((\d+)\))? (\S.*)$} $text -> p said meaning]} {
        if {![dict exists $params $p]} { error "'$p' is not a parameter of the module" }
        set v [dict get $params $p]
        if {$said ne "" && $said != $v} { error "$p says ($said) but the parameter's value is $v" }
        return [list "$v ($p)" $meaning "reset $v"]
    }
    if {[regexp {^(rtl/\S+)((?: \([^)]*\))?) (\S.*)$} $text -> path remark meaning]} {
        set values [table_values [file join $sources $path]]
        return [list "[join $values { }] (bands 0 to [expr {[llength $values] - 1}], $path)" $meaning "reset [join $values { }] by band"]
    }
    error "no reset value (read-only, a number, a parameter or a table file)"
}

# The parameters of a SystemVerilog module with their values, as numbers: NAME -> value.
proc verilog_params {text} {
    set out {}
    foreach {- name value} [regexp -all -inline {parameter\s+(?:[a-z]+\s+)?(?:\[[^\]]*\]\s*)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^,\n)]+)} $text] {
        dict set out $name [verilog_number [string trim $value]]
    }
    return $out
}
proc verilog_number {s} {
    if {[regexp {^\d+$} $s]} { return [scan $s %d] }
    if {[regexp {^\d*'([dhb])([0-9A-Fa-f_]+)$} $s -> base digits]} {
        set digits [string map {_ {}} $digits]
        switch -- $base {
            d { return [scan $digits %d] }
            h { return [expr {"0x$digits"}] }
            b { return [expr {"0b$digits"}] }
        }
    }
    error "parameter value '$s' is not a number"
}

# The numbers of the one table (localparam ... = '{...}) in a SystemVerilog include.
proc table_values {path} {
    set text [read_text $path "table"]
    if {![regexp {localparam[^=]*=\s*'\{([^\}]*)\}} $text -> body]} { error "$path holds no table '{...}" }
    set values {}
    foreach item [split $body ,] { lappend values [verilog_number [string trim $item]] }
    return $values
}

# The number of bits of [HI:LO] or [B].
proc bits_width {bits} {
    if {[regexp {^\[(\d+):(\d+)\]$} $bits -> hi lo]} { return [expr {$hi - $lo + 1}] }
    if {[regexp {^\[\d+\]$} $bits]} { return 1 }
    error "'$bits' is not \[HI:LO\]"
}

proc reg_field {regs reg field} {
    foreach r $regs {
        if {[dict get $r name] ne $reg} { continue }
        foreach f [dict get $r fields] { if {[dict get $f name] eq $field} { return [dict merge $f [dict create reg $reg addr [dict get $r addr]]] } }
    }
    error "the register map has no field $reg.$field"
}
proc field_text {regs reg field} {
    set f [reg_field $regs $reg $field]
    set name [expr {$reg eq $field ? $reg : "$reg.$field"}]
    return "$name ([dict get $f addr] [dict get $f bits], [dict get $f value])"
}

# The analog core's ports: the 'Whole core' row of the blocks page, its ports cell. Names with a
# trailing index from 0 up (band0 band1 band2, or ratio0..ratio4) form a bus.
proc core_ports {path} {
    set text [read_text $path "blocks page"]
    set row [lsearch -inline -regexp [split $text \n] {^\|\s*Whole core\s*\|}]
    if {$row eq ""} { error "$path has no 'Whole core' row" }
    set cells [lrange [split $row |] 1 end-1]
    if {[llength $cells] < 3 || ![regexp {`([^`]+)`} [lindex $cells 2] -> ports]} { error "$path: the 'Whole core' row has no ports cell" }
    set names {}
    foreach word [regexp -all -inline {\S+} $ports] {
        if {[regexp {^([a-z_]+)(\d+)\.\.([a-z_]+)(\d+)$} $word -> a i b j]} {
            if {$a ne $b || $i > $j} { error "$path: '$word' is not a range" }
            for {set x $i} {$x <= $j} {incr x} { lappend names $a$x }
        } elseif {[regexp {^[a-z_][a-z0-9_]*$} $word]} {
            lappend names $word
        } else {
            error "$path: '$word' in the core's ports is not a port name"
        }
    }
    # Group base0 base1 ... into buses of two or more.
    set out {}
    set i 0
    while {$i < [llength $names]} {
        set n [lindex $names $i]
        if {[regexp {^(.*[a-z_])0$} $n -> base]} {
            set w 1
            while {[lindex $names [expr {$i + $w}]] eq "$base$w"} { incr w }
            if {$w > 1} {
                lappend out [list $base "\[[expr {$w - 1}]:0\]"]
                incr i $w
                continue
            }
        }
        lappend out [list $n ""]
        incr i
    }
    return $out
}

set ::core_meaning {
    ref     {in  "the reference, 250 MHz; it reaches the PFD through a buffer leaf (drv) inside the core"}
    ratio   {in  "the divider's ratio, 8 to 31 (the channel's N or N + 1); the ratio presented in one divider cycle sets the length of the next"}
    k       {in  "the 16 pump units' split: unit i conducts from the second edge (phi1) when k_i is 1"}
    band    {in  "the ring's band; 000 is the lowest, band0 the least significant bit"}
    icode   {in  "the pump-current code: unit current I0 x (icode + 1)"}
    hold    {in  "1 holds the control voltage at about vdd/2 (a PMOS header and an NMOS footer of 1 kohm each)"}
    fast    {in  "the fast-lock mode: 1 puts R5 (230 ohm) across R1 of the loop filter"}
    phi0    {out "the retimed divider edge (the logic's clk_div)"}
    bb      {out "the bang-bang sample: 1 when the reference edge came before phi0 delayed by a replica of the up pulse, held for one reference period"}
    clk_out {out "the output clock, into the tile's clock root (25 fF)"}
    vdd     {supply "supply, 0.7 V nominal"}
    vss     {supply "ground"}
}

# The logic's ports: the port list of module deltatile_ctrl, with direction and width.
proc ctrl_ports {path} {
    set text [read_text $path "logic's top module"]
    if {![regexp {module\s+deltatile_ctrl\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*\(([^;]*)\);} $text -> body]} {
        error "$path: no port list of module deltatile_ctrl"
    }
    set out {}
    foreach line [split $body \n] {
        set line [string trim [regsub {//.*$} $line ""]]
        if {$line eq ""} { continue }
        if {![regexp {^(input|output|inout)\s+(?:logic|wire|bit)?\s*(\[[^\]]+\])?\s*([A-Za-z_][A-Za-z0-9_]*)\s*,?$} $line -> dir width name]} {
            error "$path: the port line '$line' does not parse"
        }
        lappend out [list $name [string map {" " ""} $width] $dir]
    }
    if {![llength $out]} { error "$path: module deltatile_ctrl has no port" }
    return $out
}

set ::ctrl_meaning {
    clk_ref    "the reference clock, 250 MHz: the registers' port on its rising edge, the rest on its falling edge"
    clk_div    "the retimed divider edge from the core (phi0): the accumulator's clock"
    rst_n      "reset, asynchronous, active low: every register at its reset value"
    bb         "the bang-bang sample from the core (band search's neighbour, the trim and lock detection read it)"
    ratio      "the divider's ratio, N or N + 1 from the accumulator"
    k          "the pump units' split, from the residue modulator through dynamic matching"
    band       "the ring's band, from band search or BAND_OVR"
    icode      "the pump-current code: the band's entry of the per-band table, ICODE_OVR, or FAST.ICODE while fast is 1"
    hold       "1 holds the control voltage: during band search and in the parked state"
    fast       "the fast-lock mode, to the loop filter's switch"
    locked     "the loop is locked (STATUS.LOCKED)"
    cal_failed "the start-up sequence failed and parked the loop (STATUS.CAL_FAILED)"
    reg_we     "register port: write enable, on the rising edge of clk_ref"
    reg_addr   "register port: address"
    reg_wdata  "register port: write data"
    reg_rdata  "register port: read data, registered (it shows the address of the cycle before)"
}

# The plots: every docs/plots/*.png with the title under which README.md shows it.
proc plots {sources readme} {
    set files [lsort [glob -nocomplain -directory [file join $sources docs plots] -type f *.png]]
    if {![llength $files]} { error "no plot in [file join $sources docs plots]" }
    set out {}
    foreach f $files {
        set name [file tail $f]
        set pattern [format {!\[([^\]]+)\]\(docs/plots/%s\)} [regsub -all {\W} $name {\\&}]]
        if {![regexp $pattern $readme -> title]} {
            error "README.md shows no plot docs/plots/$name under a title"
        }
        lappend out [list $name $title]
    }
    return $out
}

# The first fenced block of README.md: the block diagram.
proc diagram {readme} {
    set lines [split $readme \n]
    set a [lsearch -regexp $lines {^```}]
    if {$a < 0} { error "README.md has no block diagram (a fenced block)" }
    set b [lsearch -start [expr {$a + 1}] -regexp $lines {^```}]
    if {$b < 0} { error "README.md: the block diagram's fenced block does not end" }
    if {$b == $a + 1} { error "README.md: the block diagram's fenced block is empty" }
    return [join [lrange $lines [expr {$a + 1}] [expr {$b - 1}]] \n]
}

# The document's title: its first '# ' line.
proc doc_title {path} {
    set text [read_text $path "document"]
    if {![regexp {(?n)^# (.+)$} $text -> title]} { error "$path has no title line" }
    return [string trim $title]
}

# A path to TARGET from the folder FROM (both made absolute).
proc relative_to {from target} {
    set a [file split [file normalize $from]]
    set b [file split [file normalize $target]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $a] - $i}] ..]
    set parts [concat $up [lrange $b $i end]]
    if {![llength $parts]} { return . }
    return [file join {*}$parts]
}

# ------------------------------------------------------------------------------- the datasheet
# The number of the logic bench's cases that run in Verilator (its full cold starts of the trim),
# in words: read from benches/logic.tcl's `set vl_cases {...}` under the sources, so that the
# datasheet's sentence follows the bench; fails when the line is not there or lists none.
proc vl_count_text {sources} {
    set path [file join $sources benches logic.tcl]
    if {![file isfile $path]} { error "no logic bench to read its Verilator cases from: $path" }
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line {^set vl_cases \{([^\}]*)\}} $text -> cases] || [llength $cases] == 0} {
        error "$path: no line `set vl_cases {...}` listing the Verilator cases"
    }
    set n [llength $cases]
    set words {one two three four five six seven eight nine ten eleven twelve}
    return [expr {$n <= 12 ? [lindex $words [expr {$n - 1}]] : $n}]
}

proc md_cell {s} { return [string map {| \\|} $s] }
proc md_row {cells} { return "| [join [lmap c $cells {md_cell $c}] { | }] |" }

# Reads everything, then returns {stdout-lines datasheet-text}.
proc build_datasheet {opts} {
    set run [dict get $opts run]
    set sources [dict get $opts sources]
    need_dir $run "signoff run folder"
    set report [read_json [file join $run report.json] "report of the signoff run"]
    if {![dict exists $report verdict]} { error "[file join $run report.json] has no verdict" }
    set csv [file join $run spec values.csv]
    if {![file isfile $csv]} { error "no values file: $csv" }
    if {![file isfile [dict get $opts record]]} { error "no record of the signoff run: [dict get $opts record]" }
    set record [read_record [dict get $opts record]]
    set setup [read_setup [dict get $opts limits] [dict get $opts config]]
    set pending [read_pending [dict get $opts pending]]
    set values [row_values $setup $csv]
    set name [dict get $setup name]
    # the pump's control window and the bands' reach over it at each corner (the model bench's)
    set windows [dict create]
    foreach c [dict get $setup corners] { dict set windows [dict get $c name] [control_window $run [dict get $c name]] }
    # which hops the settle row holds ("within one band"), with a hop that leaves a band's window at
    # the slow corner (or the first), under the top of the output range (the README's)
    if {![regexp {\d+\.\d+ to (\d+\.\d+) GHz from a \d+ MHz reference} [read_text [file join $sources README.md] "README"] -> ftop]} {
        error "README.md does not say the output range ('A to B GHz from a C MHz reference')"
    }
    set hop_corner [expr {[dict exists $windows ss] ? "ss" : [lindex [dict keys $windows] 0]}]
    lassign [hop_outside [dict get $windows $hop_corner] [expr {$ftop * 1e9}]] hb hf0 hf1 hfhi
    set within "within one band: both channels between the band's frequencies at vc_lo and vc_hi of the pump's\
        control window at that corner (Operating conditions); a hop that leaves the window, at $hop_corner in band\
        $hb from [format %.2f [expr {$hf0 / 1e9}]] to [format %.2f [expr {$hf1 / 1e9}]] GHz (band $hb reaches\
        [format %.3f [expr {$hfhi / 1e9}]] GHz at vc_hi), is not one: beyond the window the pump's currents leave\
        their mid-window values, and the model, which holds the ring's curves over the window alone, gives it\
        no settling time"
    set hs [dict create]
    foreach c [dict get $setup corners] { dict set hs [dict get $c name] [hop_settling $run [dict get $c name]] }
    # the settle row's figure is one hop (from 16+1/8); what every hop within one band does
    set hops [hop_text $hs]
    # the hops within one band over 1 us or not settled, over the corners: the settle row is not
    # called met over them
    set hops_slow 0
    set hops_all 0
    dict for {corner h} $hs { incr hops_slow [dict get $h slow]; incr hops_all [dict get $h hops] }

    set commit [dict get $record commit]
    set short [string range $commit 0 6]
    set date [lindex [dict get $record started] 0]
    set run_name [dict get $opts name]
    set run_short "$run_name, $short, $date"
    # The plots are linked relative to the datasheet: it must lie inside the sources' tree.
    set outdir [file dirname [file normalize [dict get $opts out]]]
    set top [file split [file normalize $sources]]
    if {[lrange [file split $outdir] 0 [expr {[llength $top] - 1}]] ne $top} {
        error "the output [dict get $opts out] lies outside the sources' tree $sources: the datasheet links its plots relative to itself"
    }

    # ---------------------------------------------------------------- the rows
    set lines {}
    set table {}
    set unmet {}
    set estimates {}
    foreach row [dict get $setup rows] {
        set rname [dict get $row name]
        set unit [dict get $row unit]
        lassign [worst_best $row [dict get $values $rname]] worst best
        lassign $worst corner point value m
        set share [lindex [margin $row $value] 1]
        set src [source_of [row_bench $row]]
        set where [where_of $row $corner $point]
        set marks {}
        if {[dict get $row stretch]} { lappend marks stretch }
        set estimate [expr {[dict get $row figure] in $::estimate_figures}]
        if {$estimate} { lappend marks estimate; lappend estimates $rname }
        set reason ""
        if {$m < 0} {
            lappend marks unmet
            set reason [pending_reason $pending $name $rname]
            lappend unmet [list $row $worst $best [dict get $values $rname] $reason]
        }
        set mark_text [join $marks ", "]
        if {$m < 0} {
            append mark_text [expr {$reason ne "" ? "; pending: [first_sentence $reason]" : "; not on the pending list"}]
        }
        set n [llength [dict get $values $rname]]
        set where_cell [pick {$n > 1 && [row_bench $row] ni {logic flow}} "$where (worst of $n)" $where]
        lappend lines [format "%-18s  %-14s  %-16s  margin %-20s  at %-20s  %-30s  run %s%s" $rname [limit_text $row] \
            [with_unit [fig $value] $unit] [with_unit [signed $m] $unit] $where $src $run_short \
            [expr {$mark_text ne "" ? "  $mark_text" : ""}]]
        set margin_cell [with_unit [signed $m] $unit]
        if {$share ne ""} { append margin_cell " ([format %+.1f $share] %)" }
        set status [expr {$m < 0 ? "**unmet**" : "met"}]
        if {$rname eq "settle" && $hops_slow} {
            append status " at its hop; **unmet** over every hop within one band\
                ($hops_slow of $hops_all hops take longer than 1 us: settle_hops)"
        }
        if {[dict get $row stretch]} { append status " (stretch)" }
        if {$estimate} { append status ", estimate" }
        if {$m < 0} { append status [expr {$reason ne "" ? "; pending: [first_sentence $reason]" : "; not on the pending list"}] }
        set label $rname
        if {[dict get $row stretch]} { append label " (stretch)" }
        set about [dict get $row about]
        if {$rname eq "settle"} { append about " (its figure: the hop from 16+1/8, 5 % up; $hops)" }
        lappend table [md_row [list $label $about [limit_text $row] [with_unit [fig $value] $unit] \
            $margin_cell $where_cell $src $status $run_short]]
    }

    # ---------------------------------------------------------------- power by block
    set power_rows {}
    set flow_rows {}
    foreach row [dict get $setup rows] {
        switch -- [row_bench $row] { power { lappend power_rows $row } flow { lappend flow_rows $row } }
    }
    if {![llength $power_rows]} { error "the limits file has no row of the power bench, so no power by block" }
    if {![llength $flow_rows]} { error "the limits file has no row of the flow bench, so no logic power" }
    set power_points {}
    foreach row $power_rows {
        foreach c [row_corners $setup $row] {
            foreach p [at_points [dict get $row at]] {
                set key [list $c $p]
                if {$key ni $power_points} { lappend power_points $key }
            }
        }
    }
    set power_md {}
    foreach cp $power_points {
        lassign $cp corner point
        lassign [bench_figures $run power $corner $point] log figs
        set total [figure $figs power_mw $log]
        set blocks {}
        foreach k [dict keys $figs] {
            if {$k in {power_mw power_logic_drivers_mw}} { continue }
            if {[regexp {^power_(.+)_mw$} $k -> b]} { lappend blocks $b [figure $figs $k $log] }
        }
        if {![llength $blocks]} { error "$log prints no power_BLOCK_mw figure" }
        set drivers [figure $figs power_logic_drivers_mw $log]
        lappend power_md "At [point_text $corner $point] (the power bench's run in this signoff run):" ""
        lappend power_md [md_row {Block "Power (mW)" "Share of power_mw"}]
        lappend power_md [md_row {--- --- ---}]
        foreach {b w} $blocks {
            lappend power_md [md_row [list $b [fig $w] [expr {$total == 0 ? "" : "[format %.1f [expr {100.0 * $w / $total}]] %"}]]]
        }
        lappend power_md [md_row [list "**analog blocks, power_mw** (the row power)" "**[fig $total]**" "100 %"]]
        lappend power_md [md_row [list "the drivers of the logic's outputs (power_logic_drivers_mw), counted apart" [fig $drivers] ""]]
        lappend power_md ""
    }
    # The flow: its first row's first corner and point (its figures do not depend on the corner).
    set frow [lindex $flow_rows 0]
    set fcorner [lindex [row_corners $setup $frow] 0]
    set fpoint [lindex [at_points [dict get $frow at]] 0]
    lassign [bench_figures $run flow $fcorner $fpoint] flog ffigs
    set flow_q {}
    foreach k {logic_power_uw cell_count stdcell_area_um2 core_area_um2} { dict set flow_q $k [figure $ffigs $k $flog] }

    # ---------------------------------------------------------------- the sources
    set readme [read_text [file join $sources README.md] "README"]
    set regs [parse_regs [read_text [file join $sources rtl regs.sv] "register file"] $sources]
    set cports [core_ports [file join $sources docs blocks.md]]
    set lports [ctrl_ports [file join $sources rtl deltatile_ctrl.sv]]
    set blocks_title [doc_title [file join $sources docs blocks.md]]
    set noise_title [doc_title [file join $sources docs noise.md]]
    set plot_list [plots $sources $readme]
    set diag [diagram $readme]
    if {![regexp {(\d+\.\d+) to (\d+\.\d+) GHz from a (\d+) MHz reference} $readme -> flo fhi fref]} {
        error "README.md does not say the output range ('A to B GHz from a C MHz reference')"
    }

    # ---------------------------------------------------------------- the text
    set out {}
    lappend out "# deltatile datasheet"
    lappend out ""
    lappend out "Generated by scripts/datasheet.tcl (`make datasheet`) from the whole signoff run $run_name of commit\
        $short, started [dict get $record started] and ended [dict get $record ended]; do not edit by hand: run\
        `make datasheet` again."
    lappend out ""
    lappend out "- Run: commit $commit, changes [dict get $record changes], started [dict get $record started],\
        ended [dict get $record ended], exit [dict get $record exit]; signoff's verdict: [dict get $report verdict]\
        (only a PASS is signed off)."
    lappend out "- Pre-layout: the analog figures come from the blocks' schematic netlists with an estimated\
        wire load on every local net (wire_c below); no analog block is drawn. The flow's figures come from\
        the routed layout of the logic."
    set n_rows [llength [dict get $setup rows]]
    set unmet_names {}
    foreach u $unmet {
        set r [lindex $u 0]
        lappend unmet_names [pick {[dict get $r stretch]} "[dict get $r name] (stretch)" [dict get $r name]]
    }
    set own [own_rows_md $setup $csv $pending $name $run]
    set n_own [llength [dict get $setup own_rows]]
    set settle_words [expr {$hops_slow && [lsearch -exact $unmet_names settle] < 0 ?
        " The row settle is met at its one hop alone: over every hop within one band $hops_slow of $hops_all take longer than 1 us (settle_hops)." : ""}]
    lappend out "- Rows: $n_rows of the specification; unmet: [llength $unmet][expr {[llength $unmet] ? " ([join $unmet_names {, }])" : ""}];\
        estimates: [pick {[llength $estimates]} [join $estimates {, }] none] (see the sections Estimates and Unmet rows).\
        The project's own rows: $n_own; unmet: [llength $::own_unmet][expr {[llength $::own_unmet] ? " ([join $::own_unmet {, }], see the sentence after the table)" : ""}].$settle_words"
    lappend out ""

    # Fields that the features name in words: the map must hold them.
    foreach {r f} {STATUS BAND_USED STATUS TRIM_DONE STATUS TRIM_SAT STATUS TRIM_FAIL STATUS DP_FAIL STATUS BAND_FAIL
                   STATUS LOCK_FAIL STATUS FAST TRIM_GAIN TRIM_GAIN} { reg_field $regs $r $f }
    lappend out "## Features and modes"
    lappend out ""
    set nbands [expr {1 << [bits_width [dict get [reg_field $regs BAND_OVR BAND] bits]]}]
    set kport [lsearch -inline -index 0 $lports k]
    if {$kport eq ""} { error "the logic has no port k (the pump units' split)" }
    set nunits [bits_width [lindex $kport 1]]
    set vdds [lsort -real [lmap c [dict get $setup corners] {dict get $c vdd}]]
    set temps [lsort -real [lmap c [dict get $setup corners] {dict get $c temp}]]
    lappend out "- Output $flo to $fhi GHz from a $fref MHz reference: channel N + F / 2^16 times the reference,\
        N in [field_text $regs CHAN_N N]: [dict get [reg_field $regs CHAN_N N] meaning]; the ring's range in $nbands bands."
    lappend out "- Fractional word: [field_text $regs CHAN_F F], [dict get [reg_field $regs CHAN_F F] meaning];\
        a first-order accumulator, its residue split among $nunits pump units by a sigma-delta modulator (the PFD/DAC)."
    lappend out "- Band search, or band override: [field_text $regs CTRL BAND_OVR_EN] takes [field_text $regs BAND_OVR BAND]\
        and skips the search; STATUS.BAND_USED reads the band driven to the core. A hop with the band kept, a hop\
        $within; $hops."
    lappend out "- DAC-gain trim: [field_text $regs CTRL TRIM_EN], [dict get [reg_field $regs CTRL TRIM_EN] meaning];\
        [field_text $regs GAIN GAIN] when it is off; the result in TRIM_GAIN; STATUS.TRIM_DONE, TRIM_SAT, TRIM_FAIL and DP_FAIL."
    lappend out "- Dynamic matching: [field_text $regs CTRL DEM_EN], [dict get [reg_field $regs CTRL DEM_EN] meaning]."
    lappend out "- Shape table: [field_text $regs CTRL LUT_EN], [dict get [reg_field $regs CTRL LUT_EN] meaning];\
        entries [field_text $regs {LUT_0 .. LUT_15} {LUT_0 .. LUT_15}]."
    lappend out "- Pump current by band: [field_text $regs {ICODE_B0 .. ICODE_B7} {ICODE_B0 .. ICODE_B7}];\
        or [field_text $regs CTRL ICODE_OVR_EN] with [field_text $regs ICODE_OVR ICODE]."
    lappend out "- Fast-lock mode after a channel hop: [field_text $regs CTRL FAST_EN], for [field_text $regs FAST CYCLES]\
        reference cycles at [field_text $regs FAST ICODE], with the lpf cell's switched branch (R5) across the filter's R1; STATUS.FAST reads it."
    lappend out "- Lock and loss-of-lock detection, with hysteresis: [field_text $regs STATUS LOCKED] and the pin locked;\
        on a loss of lock the sequencer waits for lock again, and a loop that does not recover within its timeout is parked."
    lappend out "- Start-up sequencer and the parked state: any failure parks the loop, hold = 1 (the control voltage held,\
        the ring in its band at a known frequency), and raises [field_text $regs STATUS CAL_FAILED] and the pin cal_failed,\
        with the cause in STATUS.BAND_FAIL, TRIM_FAIL or LOCK_FAIL; [field_text $regs CTRL RESTART] runs it again."
    set bw_lo [lindex [lsort -real [own_row_figures $setup $csv bw_low_range]] 0]
    set bw_hi [lindex [lsort -real [own_row_figures $setup $csv bw_high_range]] end]
    set pk_hi [lindex [lsort -real [own_row_figures $setup $csv peaking_range]] end]
    lappend out "- Supply [num [lindex $vdds 0]] to [num [lindex $vdds end]] V, [num [lindex $temps 0]] to\
        [num [lindex $temps end]] C: the corners below, and every crossing of the supply's and the temperature's\
        ends at each process corner, where the closed-loop bandwidth stays [fig $bw_lo] to [fig $bw_hi] MHz over\
        every channel with at most [fig $pk_hi] dB of peaking (the project's rows bw_low_range, bw_high_range\
        and peaking_range, model, run $run_short). Every register's reset value is a working default:\
        the loop runs from reset with no register written."
    lappend out ""

    lappend out "## Block diagram"
    lappend out ""
    lappend out "```" $diag "```"
    lappend out ""

    lappend out "## Pins"
    lappend out ""
    lappend out "### Analog core (deltatile_core)"
    lappend out ""
    lappend out "Ports in netlist order, from the project's block contract (*$blocks_title*, section Analog blocks)."
    lappend out ""
    lappend out [md_row {Pin Direction Meaning}]
    lappend out [md_row {--- --- ---}]
    foreach p $cports {
        lassign $p pname width
        if {![dict exists $::core_meaning $pname]} { error "the core's port '$pname' has no meaning in scripts/datasheet.tcl" }
        lassign [dict get $::core_meaning $pname] dir meaning
        lappend out [md_row [list "$pname$width" $dir $meaning]]
    }
    lappend out ""
    lappend out "### Logic (deltatile_ctrl)"
    lappend out ""
    lappend out "Ports of the SystemVerilog top module, in order."
    lappend out ""
    lappend out [md_row {Pin Direction Meaning}]
    lappend out [md_row {--- --- ---}]
    foreach p $lports {
        lassign $p pname width dir
        if {![dict exists $::ctrl_meaning $pname]} { error "the logic's port '$pname' has no meaning in scripts/datasheet.tcl" }
        lappend out [md_row [list "$pname$width" [string map {input in output out} $dir] [dict get $::ctrl_meaning $pname]]]
    }
    lappend out ""

    lappend out "## Register map"
    lappend out ""
    lappend out "From the comment block of the register file (rtl/regs.sv); 16-bit registers, written on the rising edge of\
        clk_ref. Unused addresses read 0 and ignore writes; read-only fields ignore writes."
    lappend out ""
    lappend out [md_row {Address Register Bits Field Reset Meaning}]
    lappend out [md_row {--- --- --- --- --- ---}]
    foreach r $regs {
        set addr [dict get $r addr]
        if {[dict get $r hi] ne ""} { append addr " to [dict get $r hi]" }
        set first 1
        foreach f [dict get $r fields] {
            set cells [list $addr [dict get $r name]]
            if {!$first} { set cells {{} {}} }
            lappend out [md_row [list {*}$cells [dict get $f bits] [dict get $f name] [dict get $f reset] [dict get $f meaning]]]
            set first 0
        }
    }
    lappend out ""

    lappend out "## Operating conditions"
    lappend out ""
    lappend out "The corners of the specification (its limits file). Resistors and capacitors are ideal, their values\
        times rfac and cfac; wire_c is the estimated load on every local net, in farads."
    lappend out ""
    lappend out [md_row {Corner Process "Supply (V)" "Temperature (C)" rfac cfac wire_c "vc_lo (V)" "vc_hi (V)" "Bands over the window (GHz at vc_lo to vc_hi)"}]
    lappend out [md_row {--- --- --- --- --- --- --- --- --- ---}]
    foreach c [dict get $setup corners] {
        set w [dict get $windows [dict get $c name]]
        set reach [join [lmap b [dict get $w bands] {format "%d: %.3f to %.3f" [lindex $b 0] [expr {[lindex $b 1] / 1e9}] [expr {[lindex $b 2] / 1e9}]}] "; "]
        lappend out [md_row [list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp] \
            [dict get $c rfac] [dict get $c cfac] [dict get $c wire_c] [format %.4f [dict get $w vc_lo]] \
            [format %.4f [dict get $w vc_hi]] $reach]]
    }
    lappend out ""
    lappend out "vc_lo and vc_hi bound the pump's control window: the control voltages over which the up and the down\
        currents stay within 10 % of their mid-window values, the bias at icode 7 (the model bench's pump-window\
        deck, run $run_short). The bands are those that some channel picks at the corner, each band's frequency at\
        the window's two ends from the model bench's ring curves in the same run."
    lappend out ""

    lappend out "## Electrical characteristics"
    lappend out ""
    lappend out "Every row of the specification, its figure the worst over the corners and points that the row runs at (the\
        least for a min row, the greatest for a max row), from run $run_name (commit $short, $date). Margin: the distance to the limit in the\
        row's unit, positive when met (max - figure, figure - min), and as a share of the limit's size. Sources:\
        transistors (schematic) are the blocks' schematic netlists in ngspice; model is the phase-domain model fitted in\
        the same bench run to block simulations at that corner; logic is the SystemVerilog in Icarus (the trim's\
        [vl_count_text $sources] full cold starts in Verilator), its loops closed\
        around a real-number model with the typical corner's parameters, at no transistor corner; flow is the stock\
        OpenROAD flow of the logic, routed, its timing at the asap7 platform's Liberty corners ($::liberty_slow;\
        $::liberty_fast). A stretch row gates nothing."
    lappend out ""
    lappend out [md_row {Row About Limit Figure Margin "Corner and point" Source Status Run}]
    lappend out [md_row [lrepeat 9 ---]]
    lappend out {*}$table
    lappend out ""
    if {$own ne ""} { lappend out $own ""}

    lappend out "## Power by block"
    lappend out ""
    lappend out "The analog blocks, each on its own supply in the power bench's run (the whole loop on transistors):"
    lappend out ""
    lappend out {*}$power_md
    lappend out "The logic, from the flow bench's run in this signoff run, its routed design: power (logic_power_uw) [fig [dict get $flow_q logic_power_uw]] uW, an estimate from OpenSTA's default\
        switching activity at the platform's typical Liberty corner (TT, 0.7 V, 25 C), stated apart from the row power; [fig [dict get $flow_q cell_count]] cells,\
        standard-cell area [fig [dict get $flow_q stdcell_area_um2]] um2, core area [fig [dict get $flow_q core_area_um2]] um2."
    lappend out ""

    lappend out "## Plots"
    lappend out ""
    lappend out "Drawn by the project's plot scripts from the runs named in each plot's own title, not from the run above."
    lappend out ""
    foreach p $plot_list {
        lassign $p file title
        set path [relative_to $outdir [file join $sources docs plots $file]]
        lappend out "!\[$title\]($path)" ""
    }

    lappend out "## Estimates"
    lappend out ""
    lappend out "ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter and\
        phase noise are estimates from simulated sensitivities (the ring's impulse sensitivity from charge kicks in one\
        transient) and device noise (.noise at bias points), combined by equations (the project's document\
        *$noise_title*). The jitter of a noiseless transient is never given as random jitter."
    lappend out ""
    if {[llength $estimates]} {
        lappend out "- Rows whose figure is an estimate: [join $estimates {, }]."
    } else {
        lappend out "- No row of this limits file has an estimated figure."
    }
    set pn {}
    foreach p $plot_list { if {[string match -nocase *noise* [lindex $p 0]]} { lappend pn [lindex $p 1] } }
    if {[llength $pn]} { lappend out "- The phase-noise plot: [join $pn {; }]." }
    lappend out "- The logic's power ([fig [dict get $flow_q logic_power_uw]] uW): OpenSTA's default switching activity."
    lappend out ""

    lappend out "## Unmet rows"
    lappend out ""
    if {![llength $unmet]} {
        lappend out "None: every row meets its limit in this run."
    } else {
        lappend out "Rows whose worst figure misses the limit in this run, with their figures at every corner and point,\
            the best of them, and the reason on the pending list."
        lappend out ""
        foreach u $unmet {
            lassign $u row worst best list reason
            set unit [dict get $row unit]
            set all [join [lmap e $list {string cat [where_of $row [lindex $e 0] [lindex $e 1]] " " [with_unit [fig [lindex $e 2]] $unit]}] "; "]
            set label [dict get $row name]
            if {[dict get $row stretch]} { append label " (stretch, gates nothing)" }
            lappend out "- **$label** ([limit_text $row], [source_of [row_bench $row]]): worst\
                [with_unit [fig [lindex $worst 2]] $unit] at [where_of $row [lindex $worst 0] [lindex $worst 1]], best\
                [with_unit [fig [lindex $best 2]] $unit] at [where_of $row [lindex $best 0] [lindex $best 1]]; all: $all.\
                [expr {$reason ne "" ? "Pending: $reason" : "Not on the pending list."}]"
        }
    }
    return [list $lines [join $out \n]]
}

proc parse_args {argv} {
    set opts [dict create limits signoff/deltatile.limits.toml config signoff/deltatile.toml pending signoff/pending sources .]
    set keys {--run run --record record --out out --limits limits --config config --pending pending --sources sources --name name}
    while {[llength $argv]} {
        set argv [lassign $argv key]
        if {![dict exists $keys $key]} { error "unknown argument '$key'" }
        if {![llength $argv]} { error "$key needs a value" }
        set argv [lassign $argv value]
        if {$value eq ""} { error "$key needs a value" }
        dict set opts [dict get $keys $key] $value
    }
    foreach {k flag} {run --run record --record out --out} {
        if {![dict exists $opts $k]} { error "$flag is needed" }
    }
    if {![dict exists $opts name]} { error "--name is needed: a datasheet names its run (say, --name W8)" }
    set name [dict get $opts name]
    if {[string trim $name] eq "" || [regexp {[\n\r/\\]} $name]} {
        error "--name '$name' is not a run's name (one line, no '/' or '\\': a name, not a path)"
    }
    dict set opts name [string trim $name]
    return $opts
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {parse_args $::argv} opts]} {
        puts stderr "error: $opts"
        puts stderr [usage]
        exit 2
    }
    cd $root
    if {[catch {build_datasheet $opts} result]} {
        puts stderr "datasheet: $result"
        puts stderr "datasheet: nothing written"
        exit 1
    }
    lassign $result lines text
    if {[catch {write_atomic [dict get $opts out] $text} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    foreach line $lines { puts $line }
    puts "datasheet: [dict get $opts out]"
}
