# Tests of the datasheet generator (scripts/datasheet.tcl) on a small hand-written signoff run
# (tests/cases/datasheet: report.json, spec/values.csv, the power and flow benches' printed output,
# the run's record, with a limits file of two corners, a configuration and a pending list): the
# worst figure and its corner for min and max rows with unequal values in both orders, the margin's
# sign, stretch rows, unmet rows with and without a pending reason, the register map (a small
# regs-like block and the real rtl/regs.sv), the pins, the power by block, the plots; the run named
# by its name, commit and dates and by no path; the flow's rows at their Liberty corners and the
# logic's at no transistor corner; and every missing or garbled input stops it with exit 1 and a
# message (a missing --name with exit 2), printing no row and writing nothing.
# Run: tclsh tests/test_datasheet.tcl
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts datasheet.tcl]
source $script
# slurp, spit, rename_logs and the edits that damage a copy of the case (edit, drop_lines).
source [file join $root tests lib edits.tcl]
cd $root

set case tests/cases/datasheet
set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] test-datasheet-[pid]]
file delete -force $scratch
file mkdir $scratch

# A copy of the case's run in the scratch folder, to be changed by a test. The case keeps each
# bench's printed output as command.txt (the project commits no log files); the copy names it
# command.log, as signoff does.
proc copy_case {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file copy [file join $::case run] $dir
    rename_logs $dir
    return $dir
}

proc case_args {dir} {
    return [list --run $dir/deltatile --record $dir/deltatile.run --limits $::case/deltatile.limits.toml \
        --config $::case/deltatile.toml --pending $::case/pending]
}

# A copy of the sources that the datasheet reads (README.md, the register file, the logic's top,
# the blocks page, the noise page, the logic bench's Verilator cases, the plots), to be changed by a test; the datasheet is written
# into its docs/, as docs/datasheet.md is into the project's.
proc copy_sources {name} {
    set src [file join $::scratch $name]
    file delete -force $src
    foreach f {README.md rtl/regs.sv rtl/deltatile_ctrl.sv rtl/icode_table.svh docs/blocks.md docs/noise.md benches/logic.tcl} {
        file mkdir [file dirname [file join $src $f]]
        file copy $f [file join $src $f]
    }
    file mkdir [file join $src docs plots]
    foreach f [glob docs/plots/*.png] { file copy $f [file join $src docs plots] }
    return $src
}
set src [copy_sources src]

# Run the generator on DIR, with the sources SOURCES and the run's name NAME (none when ""); the
# output goes to SOURCES/docs. Returns {exit-code output-text-or-"none" stdout stderr}.
proc generate {dir {extra {}} {name W8} {sources ""}} {
    if {$sources eq ""} { set sources $::src }
    set out [file join $sources docs [file tail $dir].md]
    if {$name ne ""} { lappend extra --name $name }
    lappend extra --sources $sources
    file delete -force $out
    set errfile [file join $::scratch [file tail $dir].err]
    set code [catch {exec tclsh $::script {*}[case_args $dir] {*}$extra --out $out 2> $errfile} stdout options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[string match "child process exited abnormally" $stdout]} { set stdout "" }
    }
    set stderr [slurp $errfile]
    set text none
    if {[file exists $out]} { set text [slurp $out] }
    return [list $code $text $stdout $stderr]
}

# The stdout line of ROW, its fields split at runs of two or more spaces.
proc out_line {stdout row} {
    foreach line [split $stdout \n] {
        if {[lindex $line 0] eq $row} { return [regexp -all -inline {\S+(?: \S+)*} $line] }
    }
    return "no line"
}
# The table line of ROW in the datasheet.
proc md_line {text row} {
    foreach line [split $text \n] {
        if {[string first "| $row | " $line] == 0} { return $line }
    }
    return "no line"
}

set good [generate [copy_case good]]
lassign $good good_code text stdout

# ------------------------------------------------------------------------------- procedures
test ds-1 {the worst of a max row is the greatest, of a min row the least, unequal values in both orders} -body {
    set max {max 3.0}
    set min {min 6.0}
    set a {{tt {} 2.4} {ss {} 1.5}}
    set b {{tt {} 1.5} {ss {} 2.4}}
    set c {{tt {} 7.2} {ss {} 6.5}}
    set d {{tt {} 6.5} {ss {} 7.2}}
    lmap {row list} [list $max $a $max $b $min $c $min $d] {
        lassign [worst_best $row $list] w bst
        list [lrange $w 0 2] [lindex $bst 0]
    }
} -result {{{tt {} 2.4} ss} {{ss {} 2.4} tt} {{ss {} 6.5} tt} {{tt {} 6.5} ss}}

test ds-2 {the margin is signed positive when met, for a max row and a min row} -body {
    lmap {row v} {{max 3.0} 2.4 {max 3.0} 3.3 {min 6.0} 6.5 {min 6.0} 5.5 {max -35.0} -27.0} {
        signed [lindex [margin $row $v] 0]
    }
} -result {+0.6 -0.3 +0.5 -0.5 -8}

test ds-3 {pending reasons: the key NAME:spec:ROW with * in it; another configuration's key is not taken; the first sentence} -body {
    set p [read_pending $case/pending]
    list [pending_reason $p deltatile bw_low] [pending_reason $p deltatile flow_setup_slow] \
        [pending_reason $p deltatile jitter_stretch] [pending_reason $p deltatile-dense bw_low] \
        [first_sentence "a reason in one sentence, 0.15 fF and 1.5 dB (docs/a.md)"] \
        [first_sentence "First at 2.4 MHz. Second."] [first_sentence "Ends here."]
} -result {{the least bandwidth at tt is below the limit (2.4 MHz). The filter's R1 is to be raised.} {the slow corner's setup slack is negative on a path of the trim. A second sentence.} {} {the least bandwidth at tt is below the limit (2.4 MHz). The filter's R1 is to be raised.} {a reason in one sentence, 0.15 fF and 1.5 dB (docs/a.md)} {First at 2.4 MHz.} {Ends here.}}

test ds-4 {a pending line with a key and no reason fails} -body {
    spit $scratch/pending-bad "deltatile:spec:bw_low\n"
    list [catch {read_pending $scratch/pending-bad} m] $m
} -match glob -result {1 {*line 1: no reason after 'deltatile:spec:bw_low'}}

# ------------------------------------------------------------------------------- register map
set small_regs {// A small register block in the form of rtl/regs.sv's.
//
// Register map (address, name, bits, reset value, meaning):
//
//   0x00  CTRL       [0]   RUN_EN       1       run the thing
//                                               (and a second line of it)
//                    [7:4] MODE         MODE_RST (5)  the mode
//   0x01  WIDE       [9:0] WORD         W_RST   the word
//   0x02  STAT       [0]   DONE         (ro)    it is done
//   0x03  RAW        [15:0] (ro)        the whole register
//   0x04 .. 0x07  TAB_0 .. TAB_3  [3:0]  rtl/tbl.svh (a remark that goes on
//                                               over a line)   an entry of the table
//
// Text after the map.
module small #(
    parameter logic [3:0] MODE_RST = 4'd5,
    parameter int         W_RST    = 300
) ();
endmodule
}
spit $scratch/tbl.svh "localparam logic \[3:0\] TBL \[0:3\] = '{4'd1, 4'd2, 4'd9, 4'd4};\n"
file mkdir $scratch/rtl
file rename $scratch/tbl.svh $scratch/rtl/tbl.svh

test ds-5 {the register map of a small block: every kind of line and reset, parsed exactly} -body {
    lmap r [parse_regs $small_regs $scratch] {
        list [dict get $r addr] [dict get $r hi] [dict get $r name] \
            [lmap f [dict get $r fields] {list [dict get $f bits] [dict get $f name] [dict get $f reset] [dict get $f meaning]}]
    }
} -result [list {0x00 {} CTRL {{{[0]} RUN_EN 1 {run the thing (and a second line of it)}} {{[7:4]} MODE {5 (MODE_RST)} {the mode}}}} \
    {0x01 {} WIDE {{{[9:0]} WORD {300 (W_RST)} {the word}}}} \
    {0x02 {} STAT {{{[0]} DONE read-only {it is done}}}} \
    {0x03 {} RAW {{{[15:0]} RAW read-only {the whole register}}}} \
    [list 0x04 0x07 {TAB_0 .. TAB_3} [list [list {[3:0]} {TAB_0 .. TAB_3} "1 2 9 4 (bands 0 to 3, rtl/tbl.svh)" {an entry of the table}]]]]

test ds-6 {the real register map: CHAN_N, FAST.CYCLES, STATUS.CAL_FAILED and the per-band table, exactly} -body {
    set regs [parse_regs [read_text rtl/regs.sv regs] .]
    list [reg_field $regs CHAN_N N] [dict get [reg_field $regs FAST CYCLES] reset] \
        [dict get [reg_field $regs STATUS CAL_FAILED] meaning] [dict get [reg_field $regs {ICODE_B0 .. ICODE_B7} {ICODE_B0 .. ICODE_B7}] reset]
} -result {{bits {[4:0]} name N reset {16 (N_RST)} meaning {integer part of the channel, 12..24} value {reset 16} reg CHAN_N addr 0x01} {185 (FAST_CYCLES_RST)} {the sequence failed and parked the loop} {5 5 5 5 5 5 5 4 (bands 0 to 7, rtl/icode_table.svh)}}

test ds-7 {the register map: an unparsed line, a reset that disagrees with its parameter, an unknown parameter fail} -body {
    list [catch {parse_regs [string map {"//                    \[7:4\]" "// stray words \[7:4\]"} $small_regs] $scratch} m1] $m1 \
        [catch {parse_regs [string map {"MODE_RST (5)" "MODE_RST (6)"} $small_regs] $scratch} m2] $m2 \
        [catch {parse_regs [string map {"W_RST   the word" "NO_RST  the word"} $small_regs] $scratch} m3] $m3 \
        [catch {parse_regs "// nothing here" $scratch} m4] $m4
} -match glob -result {1 {line 7 of the register map does not parse: *} 1 {*MODE_RST says (6) but the parameter's value is 5*} 1 {*'NO_RST' is not a parameter of the module*} 1 {no 'Register map' line*}}

# ------------------------------------------------------------------------------- the datasheet
test ds-8 {the case's datasheet is written with exit 0, and a line on stdout for every row} -body {
    list $good_code [expr {$text ne "none"}] [llength [lsearch -all -regexp [split $stdout \n] {run W8, abcdef0, 2026-12-20}]]
} -result {0 1 16}

test ds-9 {stdout: a max row with its worst first, one with its worst last; a min row with its worst last, one first} -body {
    list [out_line $stdout range_low] [out_line $stdout peaking] [out_line $stdout range_high] [out_line $stdout bw_low]
} -result {{range_low {<= 3 GHz} {2.4 GHz} {margin +0.6 GHz} {at tt temp=-40} {transistors (schematic)} {run W8, abcdef0, 2026-12-20}} {peaking {<= 2 dB} {1.5 dB} {margin +0.5 dB} {at ss} model {run W8, abcdef0, 2026-12-20}} {range_high {>= 6 GHz} {6.5 GHz} {margin +0.5 GHz} {at ss temp=125} {transistors (schematic)} {run W8, abcdef0, 2026-12-20}} {bw_low {>= 3 MHz} {2.4 MHz} {margin -0.6 MHz} {at tt} model {run W8, abcdef0, 2026-12-20} {unmet; pending: the least bandwidth at tt is below the limit (2.4 MHz).}}}

test ds-10 {the same worst figures and corners with the values' lines in the reverse order} -body {
    set dir [copy_case reversed]
    set lines [split [string trimright [slurp $dir/deltatile/spec/values.csv] \n] \n]
    spit $dir/deltatile/spec/values.csv [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    lassign [generate $dir] code t out
    list $code [expr {[lmap r {range_low peaking range_high bw_low qn_suppression model_step} {out_line $out $r}] eq \
        [lmap r {range_low peaking range_high bw_low qn_suppression model_step} {out_line $stdout $r}]}]
} -result {0 1}

test ds-11 {the sources by bench; margins with their shares; a row exactly at its limit is met} -body {
    list [lindex [out_line $stdout model_step] 5] [lindex [out_line $stdout lock_tt] 5] [lindex [out_line $stdout logic_bench] 5] \
        [lindex [out_line $stdout flow_route] 5] [md_line $text range_low] [md_line $text bw_low] [md_line $text logic_bench] [out_line $stdout logic_cases]
} -result {{transistors and model} {transistors (schematic)} {logic (Icarus and Verilator, typical corner's model parameters)} {flow (OpenROAD, routed logic)} {| range_low | Lowest output frequency | <= 3 GHz | 2.4 GHz | +0.6 GHz (+20.0 %) | tt temp=-40 (worst of 4) | transistors (schematic) | met | W8, abcdef0, 2026-12-20 |} {| bw_low | Least bandwidth | >= 3 MHz | 2.4 MHz | -0.6 MHz (-20.0 %) | tt (worst of 2) | model | **unmet**; pending: the least bandwidth at tt is below the limit (2.4 MHz). | W8, abcdef0, 2026-12-20 |} {| logic_bench | Failed checks of the logic bench | <= 0 | 0 | 0 | no transistor corner | logic (Icarus and Verilator, typical corner's model parameters) | met | W8, abcdef0, 2026-12-20 |} {logic_cases {>= 8} 16 {margin +8} {at no transistor corner} {logic (Icarus and Verilator, typical corner's model parameters)} {run W8, abcdef0, 2026-12-20}}}

test ds-12 {stretch rows: one met, one unmet (an estimate, not on the pending list: another configuration's key is not its)} -body {
    list [out_line $stdout qn_suppression] [lindex [out_line $stdout jitter_stretch] end] \
        [md_line $text "qn_suppression (stretch)"] [md_line $text "jitter_stretch (stretch)"]
} -result {{qn_suppression {>= 20 dB} {22 dB} {margin +2 dB} {at ss} model {run W8, abcdef0, 2026-12-20} stretch} {stretch, estimate, unmet; not on the pending list} {| qn_suppression (stretch) | Quantization noise suppression | >= 20 dB | 22 dB | +2 dB (+10.0 %) | ss (worst of 2) | model | met (stretch) | W8, abcdef0, 2026-12-20 |} {| jitter_stretch (stretch) | Integrated jitter, stretch bar | <= 4 ps | 4.5 ps | -0.5 ps (-12.5 %) | tt | model | **unmet** (stretch), estimate; not on the pending list | W8, abcdef0, 2026-12-20 |}}

test ds-13 {the unmet rows: the summary, and each with its worst and best figures and its whole pending reason} -body {
    list [regexp {Rows: 16 of the specification; unmet: 3 \(bw_low, jitter_stretch \(stretch\), flow_setup_slow\); estimates: jitter, jitter_stretch} $text] \
        [regexp -line {^- \*\*bw_low\*\* \(>= 3 MHz, model\): worst 2.4 MHz at tt, best 4.5 MHz at ss; all: tt 2.4 MHz; ss 4.5 MHz. Pending: the least bandwidth at tt is below the limit \(2.4 MHz\). The filter's R1 is to be raised.$} $text] \
        [regexp -line {^- \*\*flow_setup_slow\*\* .*worst -12.5 ps at SS Liberty, 0.63 V, 100 C.* Pending: the slow corner's setup slack is negative on a path of the trim. A second sentence.$} $text] \
        [lindex [out_line $stdout flow_setup_slow] end]
} -result {1 1 1 {unmet; pending: the slow corner's setup slack is negative on a path of the trim.}}

test ds-14 {the header: generated by scripts/datasheet.tcl, not to be edited; the run by its name, commit and times, and its verdict} -body {
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] \
        [string match "- Run: commit abcdef0123456789abcdef0123456789abcdef01, changes none, started 2026-12-20 08:00:00 UTC, ended 2026-12-20 09:30:00 UTC, exit 0; signoff's verdict: OPEN *" [lindex $lines 4]]
} -result {{# deltatile datasheet} {Generated by scripts/datasheet.tcl (`make datasheet`) from the whole signoff run W8 of commit abcdef0, started 2026-12-20 08:00:00 UTC and ended 2026-12-20 09:30:00 UTC; do not edit by hand: run `make datasheet` again.} 1}

test ds-15 {power by block: each block with its share, the total, the logic's drivers apart; the flow's logic power and areas} -body {
    list [md_line $text vco] [md_line $text mmd] [md_line $text "**analog blocks, power_mw** (the row power)"] \
        [md_line $text "the drivers of the logic's outputs (power_logic_drivers_mw), counted apart"] \
        [regexp {power \(logic_power_uw\) 85.25 uW, an estimate from OpenSTA's default switching activity at the platform's typical Liberty corner \(TT, 0.7 V, 25 C\), stated apart from the row power; 1234 cells, standard-cell area 456.78 um2, core area 900.5 um2} $text]
} -result {{| vco | 0.45 | 75.0 % |} {| mmd | 0.05 | 8.3 % |} {| **analog blocks, power_mw** (the row power) | **0.6** | 100 % |} {| the drivers of the logic's outputs (power_logic_drivers_mw), counted apart | 7.1e-06 |  |} 1}

test ds-16 {the register map, the pins, the corners, the estimates and the plots in the datasheet} -body {
    set pngs [glob -directory docs/plots *.png]
    list [md_line $text 0x01] [md_line $text ratio\[4:0\]] [md_line $text phi0] [md_line $text reg_addr\[7:0\]] [md_line $text ss] \
        [regexp {the project's document \*The jitter estimate\*} $text] \
        [expr {[llength [regexp -all -inline -line {^!\[[^\]]+\]\(plots/\S+\.png\)$} $text]] == [llength $pngs]}] \
        [regexp {!\[Ring tuning curves at tt, -40 and 125 C\]\(plots/tuning_tt.png\)} $text]
} -result {{| 0x01 | CHAN_N | [4:0] | N | 16 (N_RST) | integer part of the channel, 12..24 |} {| ratio[4:0] | in | the divider's ratio, 8 to 31 (the channel's N or N + 1); the ratio presented in one divider cycle sets the length of the next |} {| phi0 | out | the retimed divider edge (the logic's clk_div) |} {| reg_addr[7:0] | in | register port: address |} {| ss | ss | 0.665 | 125 | 1.2 | 1.2 | 1.5e-16 | 0.1638 | 0.5005 | 5: 2.100 to 3.800; 6: 2.800 to 5.100; 7: 4.200 to 7.400 |} 1 1 1}

# ------------------------------------------------------------------------------- failures
# Each: exit 1, the message, no row on stdout and no output file.
proc fails {name change pattern} {
    set dir [copy_case $name]
    apply [list {dir} $change] $dir
    lassign [generate $dir] code t out err
    list $code [string match $pattern $err] $t [string trim $out]
}

test ds-17 {no report.json, or one that is not JSON, fails} -body {
    list [fails noreport { file delete $dir/deltatile/report.json } "*no report of the signoff run: *report.json*nothing written*"] \
        [fails badreport { edit $dir/deltatile/report.json "\"verdict\"" "verdict" } "*report.json: not JSON*"]
} -result {{1 1 none {}} {1 1 none {}}}

test ds-18 {no values.csv fails} -body {
    fails novalues { file delete $dir/deltatile/spec/values.csv } "*no values file: *values.csv*"
} -result {1 1 none {}}

test ds-19 {a row with no figure at one of its points fails, and a row with none at all} -body {
    list [fails nopoint { drop_lines $dir/deltatile/spec/values.csv "range_high,ss temp=125," } "*row range_high has no figure at ss temp=125*"] \
        [fails norow { drop_lines $dir/deltatile/spec/values.csv "lock_tt," } "*row lock_tt has no figure at tt frac=16.125*"]
} -result {{1 1 none {}} {1 1 none {}}}

test ds-20 {a figure that is not a number fails: garbled, nan, empty} -body {
    list [fails garbled { edit $dir/deltatile/spec/values.csv "peaking,ss,1.5," "peaking,ss,1.5.2," } "*row peaking at ss*'1.5.2' is not a number*"] \
        [fails nan { edit $dir/deltatile/spec/values.csv "jitter,tt,4.5," "jitter,tt,nan," } "*row jitter at tt*'nan' is not a number*"] \
        [fails empty { edit $dir/deltatile/spec/values.csv "bw_low,ss,4.5," "bw_low,ss,," } "*row bw_low at ss*'' is not a number*"]
} -result {{1 1 none {}} {1 1 none {}} {1 1 none {}}}

test ds-21 {no record, or a record of a run that has not ended, fails} -body {
    list [fails norecord { file delete $dir/deltatile.run } "*no record of the signoff run: *deltatile.run*"] \
        [fails unended { drop_lines $dir/deltatile.run ended; drop_lines $dir/deltatile.run exit } "*no 'ended' line (the run has not ended)*"]
} -result {{1 1 none {}} {1 1 none {}}}

test ds-22 {no flow folder, or a flow log without the logic's power, fails} -body {
    list [fails noflow { file delete -force $dir/deltatile/spec/flow/tt } "*no folder of bench flow at tt under *spec/flow*"] \
        [fails noflowbench { file delete -force $dir/deltatile/spec/flow } "*no folder of bench flow: *spec/flow*"] \
        [fails nopower_uw { drop_lines $dir/deltatile/spec/flow/tt/command.log logic_power_uw } "*command.log prints no logic_power_uw*"]
} -result {{1 1 none {}} {1 1 none {}} {1 1 none {}}}

test ds-23 {no power log, or one with no block's figure, fails} -body {
    list [fails nopowerlog { file delete $dir/deltatile/spec/power/tt_frac_24.0/command.log } "*no bench log: *power/tt_frac_24.0/command.log*"] \
        [fails noblocks { drop_lines $dir/deltatile/spec/power/tt_frac_24.0/command.log "power_" ; set f [open $dir/deltatile/spec/power/tt_frac_24.0/command.log a]; puts $f "power_mw = 0.6\npower_logic_drivers_mw = 1e-5"; close $f } "*prints no power_BLOCK_mw figure*"]
} -result {{1 1 none {}} {1 1 none {}}}

test ds-24 {no run folder, a value at a point that the limits file does not run, a value at another wire load, fail} -body {
    list [fails norun { file delete -force $dir/deltatile } "*no signoff run folder: *"] \
        [fails otherpoint { edit $dir/deltatile/spec/values.csv "lock_tt,tt frac=16.125," "lock_tt,tt frac=24.0," } "*row lock_tt at tt frac=24.0: not a corner and point at which the limits file runs the row*"] \
        [fails otherload { edit $dir/deltatile/spec/values.csv "peaking,ss," "peaking,ss wire_c=3e-16," } "*row peaking at ss: wire_c is 3e-16, not the corner's 1.5e-16*"]
} -result {{1 1 none {}} {1 1 none {}} {1 1 none {}}}

test ds-25 {no pending list fails} -body {
    set dir [copy_case nopending]
    lassign [generate $dir [list --pending $dir/none]] code t out err
    list $code [string match "*no pending list: *none*" $err] $t [string trim $out]
} -result {1 1 none {}}

test ds-26 {a failure leaves an earlier output as it was, and no temporary file} -body {
    set dir [copy_case keep]
    file delete $dir/deltatile/report.json
    set out [file join $src docs keep-out.md]
    spit $out earlier
    set code [catch {exec tclsh $script {*}[case_args $dir] --name W8 --sources $src --out $out 2>@1}]
    set t [slurp $out]
    list $code $t [glob -nocomplain $out.tmp*]
} -result {1 earlier {}}

test ds-27 {a bad argument exits 2 with the usage, writing nothing: a missing value, --out, --record, an unknown one} -body {
    set out [file join $src docs args.md]
    file delete -force $out
    set r {}
    foreach argv [list {--run} [list --run x --record y --name W8] [list --run x --out $out --name W8] \
                      [list --run x --record y --out $out --name W8 --colour red]] {
        set code [catch {exec tclsh $script {*}$argv 2>@1} m options]
        lappend r [lindex [dict get $options -errorcode] 2] [string match "*usage: tclsh scripts/datasheet.tcl*" $m]
    }
    lappend r [file exists $out]
} -result {2 1 2 1 2 1 2 1 0}

test ds-28 {the design's sources: a plot that README.md does not title, or a core port with no meaning, fails} -body {
    set dir [copy_case sources]
    set s1 [copy_sources src-ok]
    set s2 [copy_sources src-plot]
    file copy [lindex [glob $s2/docs/plots/*.png] 0] $s2/docs/plots/untitled.png
    set s3 [copy_sources src-port]
    edit $s3/docs/blocks.md " clk_out vdd vss`" " clk_out lock_out vdd vss`"
    set r {}
    foreach {s pattern} [list $s1 "" $s2 "*README.md shows no plot docs/plots/untitled.png under a title*" \
                             $s3 "*the core's port 'lock_out' has no meaning*"] {
        lassign [generate $dir {} W8 $s] code t out err
        lappend r $code [expr {$pattern eq "" ? $t ne "none" : [string match $pattern $err] && $t eq "none"}]
    }
    set r
} -result {0 1 1 1 1 1}

# ------------------------------------------------------------------------------- the run's name
test ds-29 {the datasheet names no path: not the run folder nor its record, no absolute path, no link out of the project} -body {
    set abs [file normalize [file join $scratch good]]
    set links [regexp -all -inline {\]\(([^)]+)\)} $text]
    list [string first $abs $text] [string first $scratch $text] [string first [file tail $abs]/deltatile $text] \
        [string first deltatile.run $text] [string first build/ $text] [string first ../ $text] \
        [regexp {(?:^|[\s(`\[])/[A-Za-z0-9_.]} $text] \
        [lsort -unique [lmap {- l} $links {expr {[string match plots/*.png $l] ? "plots" : $l}}]]
} -result {-1 -1 -1 -1 -1 -1 0 plots}

test ds-30 {the run is named by its name, commit and date in the header, the table, the rows and the stdout lines} -body {
    set lines [split $text \n]
    list [regexp {from the whole signoff run W8 of commit abcdef0, started 2026-12-20 08:00:00 UTC and ended 2026-12-20 09:30:00 UTC;} [lindex $lines 2]] \
        [regexp {from run W8 \(commit abcdef0, 2026-12-20\)\. Margin} $text] \
        [llength [lsearch -all -regexp $lines {^\| .* \| W8, abcdef0, 2026-12-20 \|$}]] \
        [lindex [out_line $stdout power] end]
} -result {1 1 16 {run W8, abcdef0, 2026-12-20}}

test ds-31 {the flow's rows give their Liberty corner, not tt; the logic's give no transistor corner} -body {
    list [md_line $text flow_setup_slow] [md_line $text flow_hold_fast] [md_line $text flow_route] \
        [lindex [out_line $stdout flow_hold_fast] 4] [lindex [out_line $stdout logic_cases] 4] \
        [regexp {its timing at the asap7 platform's Liberty corners \(SS Liberty, 0.63 V, 100 C; FF Liberty, 0.77 V, 0 C\)} $text] \
        [regexp {The logic, from the flow bench's run in this signoff run, its routed design: power} $text]
} -result {{| flow_setup_slow | Worst setup slack at the slow corner | >= 0 ps | -12.5 ps | -12.5 ps | SS Liberty, 0.63 V, 100 C | flow (OpenROAD, routed logic) | **unmet**; pending: the slow corner's setup slack is negative on a path of the trim. | W8, abcdef0, 2026-12-20 |} {| flow_hold_fast | Worst hold slack at the fast corner | >= 0 ps | 8.5 ps | +8.5 ps | FF Liberty, 0.77 V, 0 C | flow (OpenROAD, routed logic) | met | W8, abcdef0, 2026-12-20 |} {| flow_route | Violations after routing | <= 0 | 0 | 0 | routed design, SS Liberty and FF Liberty | flow (OpenROAD, routed logic) | met | W8, abcdef0, 2026-12-20 |} {at FF Liberty, 0.77 V, 0 C} {at no transistor corner} 1 1}

test ds-32 {no --name, an empty one or a path for a name exits 2 with the reason, writing nothing} -body {
    set r {}
    foreach name {"" "  " "build/signoff/deltatile" "W8\nW9"} {
        set dir [copy_case noname]
        if {$name eq ""} {
            lassign [generate $dir {} ""] code t out err
        } else {
            lassign [generate $dir {} $name] code t out err
        }
        lappend r $code [expr {[string match "*--name*" $err] && [string match "*usage:*" $err]}] $t [string trim $out]
    }
    set r
} -result {2 1 none {} 2 1 none {} 2 1 none {} 2 1 none {}}

test ds-33 {an output outside the sources' tree fails, writing nothing: its plot links would leave the project} -body {
    set dir [copy_case outside]
    set out [file join $scratch outside.md]
    file delete -force $out
    set code [catch {exec tclsh $script {*}[case_args $dir] --name W8 --sources $src --out $out 2>@1} m]
    list $code [string match "*lies outside the sources' tree*nothing written*" $m] [file exists $out]
} -result {1 1 0}

test ds-34 {the README's sources that the datasheet reads: the range sentence, the diagram and every plot's title} -body {
    set readme [slurp README.md]
    list [regexp {(\d+\.\d+) to (\d+\.\d+) GHz from a (\d+) MHz reference} $readme] \
        [string match "*deltatile_ctrl (SystemVerilog*" [diagram $readme]] \
        [expr {[llength [plots . $readme]] == [llength [glob docs/plots/*.png]]}]
} -result {1 1 1}

test ds-35 {the logic's sentence counts the bench's Verilator cases (benches/logic.tcl's vl_cases), not a fixed number; a bench without the line fails} -body {
    set s1 [copy_sources src-vl]
    set f [file join $s1 benches logic.tcl]
    set text [slurp $f]
    set n [llength [lindex [regexp -inline -line {^set vl_cases \{([^\}]*)\}} $text] 1]]
    set five [vl_count_text $s1]
    set fh [open $f w]; puts $fh [regsub -line {^set vl_cases \{[^\}]*\}} $text {set vl_cases {trim_hi trim_lo}}]; close $fh
    set two [vl_count_text $s1]
    set fh [open $f w]; puts $fh [regsub -line {^set vl_cases } $text {set vl_gone }]; close $fh
    set code [catch {vl_count_text $s1} m]
    list $n $five $two $code [string match "*no line `set vl_cases*" $m]
} -result {5 five two 1 1}

test ds-36 {a row of the configuration's own (beside the limits file's) is listed apart with its bound and figure; one with no figure in values.csv takes the one its bench printed, named so, and is said unmet past its bound} -body {
    set cfg [file join $::scratch own.toml]
    set fh [open $cfg w]
    puts $fh [slurp $::case/deltatile.toml]
    puts $fh "\[\[spec\]\]\nname = \"own_margin\"\nfigure = \"flow.setup_slack_slow_ps\"\nmin = 50\nunit = \"ps\"\nabout = \"the project's margin\"\ncorners = \[\"tt\"\]\nreason = \"the flow's own corners\""
    close $fh
    set d1 [copy_case own1]
    set fh [open $d1/deltatile/spec/values.csv a]
    puts $fh "own_margin,tt,76.87,ps,schematic"
    close $fh
    lassign [generate $d1 [list --config $cfg]] c1 t1
    set d2 [copy_case own2]
    lassign [generate $d2 [list --config $cfg]] c2 t2 o2 e2
    list $c1 [string match "*The project's own rows*own_margin (the project's margin; at least 50 ps): 76.87 ps (tt).*" $t1] \
        [string match "*| own_margin |*" $t1] $c2 [string match "*own_margin (the project's margin; at least 50 ps): -12.5 ps (tt, as the bench printed it), unmet; not on the pending list*" $t2]
} -result {0 1 0 0 1}

test ds-37 {the control window: vc_lo, vc_hi and the bands' reach at each corner from the model bench's parameters, and its definition} -body {
    set d [copy_case win]
    lassign [generate $d] c t
    list $c [md_line $t tt] [regexp {vc_lo and vc_hi bound the pump's control window: the control voltages over which the up and the down currents stay within 10 % of their mid-window values, the bias at icode 7} $t]
} -result {0 {| tt | tt | 0.7 | 25 | 1.0 | 1.0 | 1.5e-16 | 0.1404 | 0.5637 | 3: 2.200 to 4.153; 4: 2.607 to 4.925; 5: 3.182 to 6.008; 6: 4.087 to 7.680 |} 1}

test ds-38 {within one band: the settle row and the band-override line say which hops, with a hop at ss out of band 6's window (the band reaching highest under 6.0 GHz at vc_hi)} -body {
    set d [copy_case within]
    lassign [generate $d] c t
    set hop {at ss in band 6 from 4.95 to 5.20 GHz \(band 6 reaches 5.100 GHz at vc_hi\), is not one}
    list $c [regexp "\\| settle \\| A 5 % frequency step within one band settles to 100 ppm \\(its figure: the hop from 16\\+1/8, 5 % up; over every 5 % hop within one band \\(the project's row settle_hops, model\\): at tt " $t] \
        [regexp "Band search, or band override: .*A hop with the band kept, a hop within one band: both channels between the band's frequencies at vc_lo and vc_hi of the pump's control window at that corner \\(Operating conditions\\); a hop that leaves the window, $hop.*; over every 5 % hop within one band" $t]
} -result {0 1 1}

test ds-41 {every hop within one band: at each corner the hops over 1 us (one not settled), the slowest of them whichever comes first, the share of the reach from an end within which each has a channel, and the slowest hop farther in} -body {
    set d [copy_case hops]
    lassign [generate $d] c t
    set tt {at tt 2 of 4 hops take longer than 1 us \(the slowest band 5, 3.300 to 3.465 GHz, not settled\), each with a channel within 4 % of its band's reach from an end, and every hop with both channels farther in settles within 900 ns}
    set ss {at ss 2 of 3 hops take longer than 1 us \(the slowest band 6, 5.000 to 4.762 GHz, 1300 ns\), each with a channel within 7 % of its band's reach from an end, and every hop with both channels farther in settles within 700 ns}
    # the slow hops of ss in the other order: the same words
    set d2 [copy_case hops2]
    set f $d2/deltatile/spec/model/ss/settle_hops.csv
    set lines [split [string trim [slurp $f]] \n]
    spit $f "[join [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 3] [lindex $lines 1]] \n]\n"
    lassign [generate $d2] c2 t2
    list $c [regexp "$tt; $ss" $t] $c2 [regexp "$tt; $ss" $t2]
} -result {0 1 0 1}

test ds-44 {the settle row over every hop within one band: met at its hop and unmet over the hops (4 of 7 over 1 us or not settled) in its status and in the summary; met alone where every hop settles within 1 us; unmet at its hop too where its own hop is over the limit} -body {
    set d [copy_case slowhops]
    lassign [generate $d] c t
    set d2 [copy_case fasthops]
    spit $d2/deltatile/spec/model/tt/settle_hops.csv "band,icode,from_ghz,to_ghz,reach_lo_ghz,reach_hi_ghz,settle_ns\n5,3,4.000000,4.200000,3.182000,6.008000,850.00\n"
    spit $d2/deltatile/spec/model/ss/settle_hops.csv "band,icode,from_ghz,to_ghz,reach_lo_ghz,reach_hi_ghz,settle_ns\n6,3,4.000000,4.200000,2.835000,5.131000,999.00\n"
    lassign [generate $d2] c2 t2
    # the row's own hop over its limit as well: unmet at its hop, with the pending list's word
    set d3 [copy_case slowhop3]
    edit $d3/deltatile/spec/values.csv "settle,ss,876," "settle,ss,1076,"
    lassign [generate $d3] c3 t3
    list $c3 [regexp {\| \*\*unmet\*\* at its hop; \*\*unmet\*\* over every hop within one band \(4 of 7 hops take longer than 1 us: settle_hops\); not on the pending list \|} $t3] \
        [regexp {The row settle is met} $t3] \
        $c [regexp {\| met at its hop; \*\*unmet\*\* over every hop within one band \(4 of 7 hops take longer than 1 us: settle_hops\) \|} $t] \
        [regexp {see the sentence after the table\)\. The row settle is met at its one hop alone: over every hop within one band 4 of 7 take longer than 1 us \(settle_hops\)\.} $t] \
        $c2 [regexp {\| settle \|[^\n]*\| met \| W8} $t2] [regexp {met at its one hop alone} $t2] [regexp {unmet over every hop} $t2]
} -result {0 1 0 0 1 1 0 1 0 0}

test ds-43 {an own row run at the corners alone: its figures, each corner without one named, and unmet with its pending reason; met where every corner has a figure within its bound} -body {
    set d [copy_case ownhop]
    lassign [generate $d] c t
    set d2 [copy_case ownhop2]
    spit $d2/deltatile/spec/values.csv "[string trimright [slurp $d2/deltatile/spec/values.csv] \n]\nsettle_hops,tt,950,ns,schematic\n"
    lassign [generate $d2] c2 t2
    # no value of the row in values.csv at all (signoff writes none for a row with a run without
    # one): the figure the bench printed at ss, named so
    set d3 [copy_case ownhop3]
    drop_lines $d3/deltatile/spec/values.csv "settle_hops,"
    spit $d3/deltatile/spec/model/ss/command.log "# the model bench at ss\nsettle_hops_ns = 900.00\n"
    lassign [generate $d3] c3 t3
    list $c [regexp {settle_hops \(Every 5 % hop within one band settles to 100 ppm; at most 1000 ns\): 900 ns \(ss\); no figure at tt, unmet; pending: a hop at tt does not settle within its run\.} $t] \
        $c2 [regexp {settle_hops \(Every 5 % hop within one band settles to 100 ppm; at most 1000 ns\): 950 ns \(tt\), 900 ns \(ss\)[;.]} $t2] [regexp {900 ns \(ss\), unmet} $t2] \
        $c3 [regexp {settle_hops \([^;]*; at most 1000 ns\): 900 ns \(ss, as the bench printed it\); no figure at tt, unmet} $t3] \
        [regexp {The project's own rows: 4; unmet: 1 \(settle_hops, see the sentence after the table\)} $t]
} -result {0 1 0 1 0 0 1 1}

test ds-42 {every hop within one band: no hops file at a corner, a wrong header, a short row, a garbled time or frequency, or no hop, fail} -body {
    list [fails nohops { file delete $dir/deltatile/spec/model/ss/settle_hops.csv } "*settle_hops.csv*"] \
        [fails hophead { edit $dir/deltatile/spec/model/tt/settle_hops.csv "settle_ns" "settle" } "*the header is not*"] \
        [fails hopshort { edit $dir/deltatile/spec/model/tt/settle_hops.csv "6.008000,850.00" "850.00" } "*a row of 6 fields*"] \
        [fails hoptime { edit $dir/deltatile/spec/model/tt/settle_hops.csv "850.00" "85x" } "*85x*"] \
        [fails hopfreq { edit $dir/deltatile/spec/model/ss/settle_hops.csv "3.000000" "three" } "*three*"] \
        [fails hopnone { drop_lines $dir/deltatile/spec/model/ss/settle_hops.csv "6,3," } "*no hop*"]
} -result {{1 1 none {}} {1 1 none {}} {1 1 none {}} {1 1 none {}} {1 1 none {}} {1 1 none {}}}

test ds-39 {the supply line: the least of bw_low_range (its last value) and the greatest of bw_high_range (its first) and of peaking_range over the crossings} -body {
    set d [copy_case supply]
    lassign [generate $d] c t
    list $c [regexp {Supply 0.665 to 0.7 V, 25 to 125 C: the corners below, and every crossing of the supply's and the temperature's ends at each process corner, where the closed-loop bandwidth stays 3.6 to 7.3 MHz over every channel with at most 0.69 dB of peaking \(the project's rows bw_low_range, bw_high_range and peaking_range, model, run W8, abcdef0, 2026-12-20\)} $t]
} -result {0 1}

test ds-40 {the control window's inputs: no model bench folder or parameters at a corner, garbled JSON, a curve that does not span the window, a window that does not rise, or no own bandwidth row's figure, fail} -body {
    list [fails nomodel { file delete -force $dir/deltatile/spec/model/ss } "*no folder of bench model at ss*"] \
        [fails noparams { file delete $dir/deltatile/spec/model/tt/model_params.json } "*model_params.json*"] \
        [fails badjson { edit $dir/deltatile/spec/model/ss/model_params.json "\"vc_lo\"" "vc_lo" } "*not JSON*"] \
        [fails span { edit $dir/deltatile/spec/model/ss/model_params.json "\"vc_hi\": 0.5005" "\"vc_hi\": 0.55" } "*curve does not run from vc_lo to vc_hi*"] \
        [fails order { edit $dir/deltatile/spec/model/tt/model_params.json "\"vc_lo\": 0.1404" "\"vc_lo\": 0.6" } "*vc_lo 0.6 is not below vc_hi*"] \
        [fails noown { drop_lines $dir/deltatile/spec/values.csv "bw_high_range," } "*own row bw_high_range has no figure*"]
} -result {{1 1 none {}} {1 1 none {}} {1 1 none {}} {1 1 none {}} {1 1 none {}} {1 1 none {}}}

# The committed datasheet is made again when the design changes: the commit of the run that made
# it (its "- Run: commit" line) and HEAD must hold the same design (what the benches read, the flow
# among it: ::design_paths and flow/), or `make datasheet` is due after a whole signoff run.
source [file join $root scripts wireload_common.tcl]
test ds-design {docs/datasheet.md was made from a run of the design that HEAD holds} -body {
    set text [slurp [file join $root docs datasheet.md]]
    if {![regexp -line {^- Run: commit ([0-9a-f]{40})} $text -> made]} { error "docs/datasheet.md names no run commit" }
    set changed [exec git -C $root diff --name-only $made HEAD -- {*}$::design_paths flow]
    expr {$changed eq "" ? "same" : "changed since $made: $changed"}
} -result same

file delete -force $scratch
cleanupTests
