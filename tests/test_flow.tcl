# Tests of the flow's figures: flow/run.tcl's reading step (--read) on a small hand-written run
# folder, flow/report.tcl in OpenROAD on a tiny design built here, and the output budgets' check
# flow/port_check.tcl in OpenSTA on a small netlist written here (flow-50 to flow-56, below).
#
# run.tcl --read on tests/cases/flow (the three corners' reports and the detailed-routing
# metrics; every figure differs from the same figure of the other corners, one slack is negative,
# the metrics hold the counts of earlier iterations besides the final one): every printed figure
# exactly, each from its corner (a swapped slow and fast, or setup and hold, is caught), the power
# from the typical report; derate_pct the least of the four derates of slow and fast whichever of
# the four is least, typical's not among them; and every missing or garbled input stops it with
# exit 1 and a line "flow: FAIL: ...".
#
# report.tcl on a design written here (two DFFHQNx1_ASAP7_75t_R flops clocked by one port and a
# chain of 40 INVx1_ASAP7_75t_R between them, about 560 ps at the typical corner; a floorplan of a
# known core with a tap and a decap cell; a small SPEF; an SDC of a 1000 ps clock, the data ports'
# delays and a derate) at the platform's typical Liberty set: the measured derate against the
# SDC's (0.95 / 1.05, a late 1.10, an early derate the wrong way round), the slacks moving with
# the late derate (setup) and the early one (hold), cells, areas and power; a register with no
# clock, a port without its setup or hold check, or a missing SPEF stops it; a clock port named
# otherwise than the product's clocks is still a clock; a clock that the SDC names in
# ::power_clocks_left_out is deleted before the power (flow-43), and the SDC sees the corner
# timed as ::liberty_corner (flow-44).
#
# port_check.tcl: an output timed against two clocks is judged by the worse of them, whatever the
# order of its lines (flow-57).
# Run: tclsh tests/test_flow.tcl
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root flow run.tcl]
set report [file join $root flow report.tcl]
cd $root

set case [file join $root tests cases flow]
set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] test-flow-[pid]]
file delete -force $scratch
file mkdir $scratch

# slurp, spit and the edits that damage a copy of the case (edit, drop_lines_re).
source [file join $root tests lib edits.tcl]

# ================================================================== run.tcl --read
# A copy of the case in the scratch folder, to be changed by a test.
proc copy_case {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file copy $::case $dir
    return $dir
}
proc metrics {dir} { return [file join $dir orfs logs asap7 deltatile_ctrl base 5_2_route.json] }

# Runs the command CMD (a list for exec): its exit status (0, the child's status, or "error: ..."
# when it did not run) and its output, less Tcl's "child process exited abnormally".
proc exec_code {cmd} {
    set code [catch {exec {*}$cmd} out options]
    if {$code} {
        set ec [dict get $options -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error: $out"}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# run.tcl --read DIR: a dict of code (the exit code), figures (its "NAME = VALUE" lines), fails
# (the text of its "flow: FAIL: " lines) and out (what it printed).
proc read_run {dir} {
    set errfile [file join $::scratch stderr.txt]
    lassign [exec_code [list tclsh $::run --read $dir 2> $errfile]] code out
    set figures {}
    set fails {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
        if {[regexp {^flow: FAIL: (.*)$} $line -> msg]} { lappend fails $msg }
    }
    return [dict create code $code figures $figures fails $fails out $out]
}

# The figures that read_run gives, wall_s aside (it is the reading's own time).
# The run's own cost (wall_s, and the whole bench's bench_cpu_s and bench_wall_s, which every run
# prints last and which vary from run to run) is left out; the bench's cost line must be there.
proc figures_but_wall {r} {
    set f [dict get $r figures]
    foreach k {bench_cpu_s bench_wall_s} {
        if {![dict exists $f $k] || ![string is double -strict [dict get $f $k]]} { error "the run printed no $k" }
    }
    return [dict remove $f wall_s bench_cpu_s bench_wall_s]
}

# Set the value of the one figure NAME in report_CORNER.txt of DIR (the line kept otherwise).
proc set_figure {dir corner name value} { replace_figure $dir $corner $name "figure $name $value" }
# Replace the one line "figure NAME ..." of report_CORNER.txt by LINES (a list; empty: dropped).
proc replace_figure {dir corner name args} {
    set path [file join $dir report_$corner.txt]
    set lines [split [slurp $path] \n]
    set i [lsearch -all -regexp $lines "^figure $name "]
    if {[llength $i] != 1} { error "[llength $i] lines of $path are figure $name" }
    set lines [lreplace $lines $i $i {*}$args]
    spit $path [join $lines \n]
}

# Change a copy of the case by CHANGE (a script of dir), read it: {exit-code FAIL-lines matched}
# where matched says whether there was one FAIL line and it matched PATTERN; a proper failure
# gives {1 1 1}.
proc fails {name change pattern} {
    set dir [copy_case $name]
    apply [list {dir} $change] $dir
    set r [read_run $dir]
    set msgs [dict get $r fails]
    list [dict get $r code] [llength $msgs] [expr {[llength $msgs] == 1 && [string match $pattern [lindex $msgs 0]]}]
}

set good [read_run $case]

test flow-1 {the case: exit 0, every figure exactly, each from its own corner, power from typical} -body {
    list [dict get $good code] [figures_but_wall $good]
} -result {0 {route_violations 7 derate_pct 4.987 setup_slack_slow_ps 212.34 hold_slack_slow_ps 48.13 setup_slack_fast_ps 733.87 hold_slack_fast_ps -6.25 cell_count 6844 stdcell_area_um2 831.15 core_area_um2 1944.01 utilization_pct 42.75 logic_power_uw 2337.5 logic_power_slow_uw 1843.2 logic_power_fast_uw 3108.8 cpu_s 0.0}}

test flow-2 {the reading's wall time is a number; the header names the cells and the four derates read} -body {
    set out [dict get $good out]
    list [string is double -strict [dict get $good figures wall_s]] \
        [regexp -line {^# flow: ORFS asap7, deltatile_ctrl, 6844 cells; } $out] \
        [regexp -line {^# derate measured: slow early 5.0214 late 4.9871 %, fast early 5.0432 late 5.0127 %$} $out]
} -result {1 1 1}

# derate_pct with each of the four in turn the least (the case's own least is slow's late one,
# 4.9871); typical's derates (3.50) are smaller than all but never taken.
test flow-3 {derate_pct: the least of the four, whichever of them it is} -body {
    set got [list [dict get $good figures derate_pct]]
    foreach {corner name value} {fast derate_early_pct 4.9613 slow derate_early_pct 4.9702 fast derate_late_pct 4.9556} {
        set dir [copy_case least-$corner-$name]
        set_figure $dir $corner $name $value
        set r [read_run $dir]
        lappend got [dict get $r code] [dict get $r figures derate_pct]
    }
    set got
} -result {4.987 0 4.961 0 4.970 0 4.956}

test flow-4 {derate_pct: a derate the wrong way round (negative) is the least, with its sign} -body {
    set dir [copy_case negative]
    set_figure $dir fast derate_early_pct -5.0004
    set r [read_run $dir]
    list [dict get $r code] [dict get $r figures derate_pct]
} -result {0 -5.000}

test flow-5 {derate_pct: typical's derate is not taken, however small} -body {
    set dir [copy_case typical-least]
    set_figure $dir typical derate_late_pct -20.0
    set r [read_run $dir]
    list [dict get $r code] [dict get $r figures derate_pct]
} -result {0 4.987}

test flow-6 {route_violations: the final count, not an iteration's; a final 0 is read as 0} -body {
    set dir [copy_case drc-zero]
    set m [metrics $dir]
    edit $m {"detailedroute__route__drc_errors": 7,} {"detailedroute__route__drc_errors": 0,}
    set r [read_run $dir]
    list [dict get $good figures route_violations] [dict get $r code] [dict get $r figures route_violations]
} -result {7 0 0}

# ---------------------------------------------------------------- failures
test flow-10 {a missing report file fails, at each corner} -body {
    lmap corner {slow fast typical} {
        fails no-$corner "file delete \[file join \$dir report_$corner.txt\]" "no report_$corner.txt in *"
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test flow-11 {a report without "report: done" fails, at each corner} -body {
    lmap corner {slow fast typical} {
        fails undone-$corner "drop_lines_re \[file join \$dir report_$corner.txt\] {^report: done}" \
            "report_$corner.txt did not end (no 'report: done')"
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test flow-12 {a missing figure fails: every figure that is read, at each corner} -body {
    set wrong {}
    foreach {corner names} {
        slow {setup_slack_ps hold_slack_ps cell_count stdcell_area_um2 core_area_um2 power_uw derate_late_pct derate_early_pct}
        fast {setup_slack_ps hold_slack_ps power_uw derate_late_pct derate_early_pct}
        typical {power_uw}
    } {
        foreach name $names {
            set got [fails missing-$corner-$name "replace_figure \$dir $corner $name" "report_$corner.txt has no figure $name"]
            if {$got ne {1 1 1}} { lappend wrong "$corner $name: $got" }
        }
    }
    set wrong
} -result {}

test flow-13 {a figure printed twice fails, at each corner} -body {
    lmap {corner name} {slow setup_slack_ps fast hold_slack_ps typical power_uw} {
        fails twice-$corner "replace_figure \$dir $corner $name {figure $name 100.5} {figure $name 200.5}" \
            "report_$corner.txt: $name printed twice"
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test flow-14 {a figure that is not a number fails} -body {
    list [fails word {set_figure $dir slow setup_slack_ps abc} "report_slow.txt: setup_slack_ps is 'abc', not a number"] \
        [fails garbled {set_figure $dir fast hold_slack_ps 1.2.3} "report_fast.txt: hold_slack_ps is '1.2.3', not a number"] \
        [fails unit {set_figure $dir typical power_uw 2337.46uW} "report_typical.txt: power_uw is '2337.46uW', not a number"]
} -result {{1 1 1} {1 1 1} {1 1 1}}

# "nan" passes Tcl's `string is double`; it is not a number all the same.
test flow-15 {a figure "nan" fails as not a number, like any other} -body {
    list [fails nan-slack {set_figure $dir slow setup_slack_ps nan} "report_slow.txt: setup_slack_ps is 'nan', not a number"] \
        [fails nan-cells {set_figure $dir slow cell_count nan} "report_slow.txt: cell_count is 'nan', not a number"] \
        [fails nan-derate {set_figure $dir fast derate_early_pct NaN} "report_fast.txt: derate_early_pct is 'NaN', not a number"]
} -result {{1 1 1} {1 1 1} {1 1 1}}

test flow-15b {an infinite slack and a hex count fail as not numbers} -body {
    list [fails inf-slack {set_figure $dir slow setup_slack_ps inf} "report_slow.txt: setup_slack_ps is 'inf', not a number"] \
        [fails big-slack {set_figure $dir fast hold_slack_ps 1e400} "report_fast.txt: hold_slack_ps is '1e400', not a number"] \
        [fails hex-cells {set_figure $dir slow cell_count 0x10} "report_slow.txt: cell_count is '0x10', not a number"]
} -result {{1 1 1} {1 1 1} {1 1 1}}

test flow-16 {a garbled figure line fails: no value, two values, a colon} -body {
    list [fails novalue {replace_figure $dir slow setup_slack_ps "figure setup_slack_ps"} "report_slow.txt: unparsed figure line 'figure setup_slack_ps'"] \
        [fails twovalues {replace_figure $dir fast hold_slack_ps "figure hold_slack_ps -6.254 ps"} "report_fast.txt: unparsed figure line 'figure hold_slack_ps -6.254 ps'"] \
        [fails colon {replace_figure $dir typical power_uw "figure: power_uw 2337.46"} "report_typical.txt: unparsed figure line 'figure: power_uw 2337.46'"]
} -result {{1 1 1} {1 1 1} {1 1 1}}

test flow-17 {a missing metrics file fails} -body {
    fails nometrics {file delete [metrics $dir]} "the flow left no detailed-routing metrics (*5_2_route.json)"
} -result {1 1 1}

test flow-18 {metrics without the final drc count fail, though the iterations' counts are there; so does a count that is not a number} -body {
    list [fails nodrc {drop_lines_re [metrics $dir] {"detailedroute__route__drc_errors":}} "no detailedroute__route__drc_errors in *5_2_route.json"] \
        [fails drcword {
            edit [metrics $dir] {"detailedroute__route__drc_errors": 7,} {"detailedroute__route__drc_errors": "n/a",}
        } "detailedroute__route__drc_errors in *5_2_route.json is '\"n/a\"', not a count"]
} -result {{1 1 1} {1 1 1}}

test flow-19 {a missing run folder fails} -body {
    set r [read_run [file join $scratch no-such-run]]
    list [dict get $r code] [dict get $r fails]
} -match glob -result {1 {{no folder */no-such-run}}}

# ================================================================== report.tcl in OpenROAD
# These tests need OpenROAD and the flow's asap7 platform; where they are missing, the tests
# below fail (flow-29 names what is missing), they are never skipped.
set have_tools [expr {[auto_execok openroad] ne "" && [auto_execok make] ne "" && [info exists env(FLOW_HOME)]
    && [file isdirectory [file join $env(FLOW_HOME) platforms asap7]]}]
testConstraint openroad 1
test flow-29 {OpenROAD, make and the flow's asap7 platform (FLOW_HOME) are there} -body {
    set have_tools
} -result 1

set ninv 40
set lefdir [file join [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/nonexistent"}] platforms asap7 lef]
set leffiles [list [file join $lefdir asap7_tech_1x_201209.lef] [file join $lefdir asap7sc7p5t_28_R_1x_220121a.lef]]

# The netlist: ff0 (D from the port din) -> INVx1 u0 .. u(N-1) -> ff1 (QN to the port dout);
# ff0 is clocked by the port CLK0, ff1 by the port CLK1 (the same port, or another for a register
# that a clock on CLK0 does not reach); the ports EXTRA are inputs that reach nothing. Returns the
# Verilog and the nets, each as {name driver loads}, for the SPEF.
proc netlist {ninv clk0 clk1 extra} {
    set ports [lsort -unique [list $clk0 $clk1]]
    lappend ports {*}$extra din
    set v "module top ([join [list {*}$ports dout] {, }]);\n"
    foreach p $ports { append v "  input $p;\n" }
    append v "  output dout;\n"
    for {set i 0} {$i <= $ninv} {incr i} { append v "  wire w$i;\n" }
    append v "  DFFHQNx1_ASAP7_75t_R ff0 (.CLK($clk0), .D(din), .QN(w0));\n"
    for {set i 0} {$i < $ninv} {incr i} { append v "  INVx1_ASAP7_75t_R u$i (.A(w$i), .Y(w[expr {$i + 1}]));\n" }
    append v "  DFFHQNx1_ASAP7_75t_R ff1 (.CLK($clk1), .D(w$ninv), .QN(dout));\nendmodule\n"
    set nets [list [list din {P din I} {{I ff0:D I}}] [list w0 {I ff0:QN O} {{I u0:A I}}]]
    for {set i 1} {$i < $ninv} {incr i} { lappend nets [list w$i [list I u[expr {$i - 1}]:Y O] [list [list I u$i:A I]]] }
    lappend nets [list w$ninv [list I u[expr {$ninv - 1}]:Y O] {{I ff1:D I}}] [list dout {I ff1:QN O} {{P dout O}}]
    if {$clk1 eq $clk0} {
        lappend nets [list $clk0 [list P $clk0 I] {{I ff0:CLK I} {I ff1:CLK I}}]
    } else {
        lappend nets [list $clk0 [list P $clk0 I] {{I ff0:CLK I}}] [list $clk1 [list P $clk1 I] {{I ff1:CLK I}}]
    }
    return [list $v $nets]
}

# A SPEF of NETS: 0.5 fF at each pin, 10 ohm from the driver to each load.
proc spef {nets} {
    set s "*SPEF \"ieee 1481-1999\"\n*DESIGN \"top\"\n*DATE \"00:00:00 Thursday January 1, 2026\"\n"
    append s "*VENDOR \"test\"\n*PROGRAM \"test_flow.tcl\"\n*VERSION \"1\"\n*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"\n"
    append s "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[\]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
    foreach net $nets {
        lassign $net name driver loads
        set pins [list $driver {*}$loads]
        append s "*D_NET $name [format %.4f [expr {0.0005 * [llength $pins]}]]\n*CONN\n"
        foreach p $pins { append s "*[lindex $p 0] [lindex $p 1] [lindex $p 2]\n" }
        append s "*CAP\n"
        set k 0
        foreach p $pins { append s "[incr k] [lindex $p 1] 0.0005\n" }
        append s "*RES\n"
        set k 0
        foreach p $loads { append s "[incr k] [lindex $driver 1] [lindex $p 1] 10\n" }
        append s "*END\n\n"
    }
    return $s
}

# The design in DIR as the flow leaves it for report.tcl: 6_final.odb (the netlist linked on a
# floorplan whose core, 1.08 to 9.72 um each way, lies on the site grid: 8.64 x 8.64 um, with a
# tap and a decap cell besides) and 6_final.spef. Returns OpenROAD's exit code and output.
proc build {dir clk0 clk1 {extra {}}} {
    file mkdir $dir
    lassign [netlist $::ninv $clk0 $clk1 $extra] v nets
    spit [file join $dir top.v] $v
    spit [file join $dir 6_final.spef] [spef $nets]
    set t ""
    foreach lef $::leffiles { append t "read_lef {$lef}\n" }
    append t "read_verilog {[file join $dir top.v]}\nlink_design top\n"
    append t "initialize_floorplan -site asap7sc7p5t -die_area {0 0 10.8 10.8} -core_area {1.08 1.08 9.72 9.72}\n"
    # Two cells that are no logic (masters of class CORE SPACER and CORE WELLTAP), as the flow's
    # fill and taps, unconnected.
    append t "set block \[ord::get_db_block\]\n"
    append t "odb::dbInst_create \$block \[\[ord::get_db\] findMaster TAPCELL_ASAP7_75t_R\] tap0\n"
    append t "odb::dbInst_create \$block \[\[ord::get_db\] findMaster DECAPx1_ASAP7_75t_R\] decap0\n"
    append t "puts \"instances \[llength \[\$block getInsts\]\]\"\n"
    append t "write_db {[file join $dir 6_final.odb]}\n"
    spit [file join $dir build.tcl] $t
    set code [catch {exec openroad -exit -no_init -threads 1 [file join $dir build.tcl] 2>@1} out]
    return [list $code $out]
}

# An SDC: a 1000 ps clock on port PORT, the ports din and dout against it, and the derate; the
# lines that match a glob pattern of DROP left out. The ports' own checks are kept far from the
# chain's (setup at 0 ps, hold at 800 ps), so that the worst slacks are the chain's both ways.
proc sdc {name port early late {drop {}}} {
    set lines [list "create_clock -name clk -period 1000 \[get_ports $port\]" \
        "set_input_delay -clock clk -max 0 \[get_ports din\]" "set_input_delay -clock clk -min 800 \[get_ports din\]" \
        "set_output_delay -clock clk -max 0 \[get_ports dout\]" "set_output_delay -clock clk -min 800 \[get_ports dout\]" \
        "set_timing_derate -early $early" "set_timing_derate -late $late"]
    foreach pattern $drop { set lines [lsearch -all -inline -not -glob $lines $pattern] }
    set path [file join $::scratch $name.sdc]
    spit $path [join $lines \n]\n
    return $path
}

# report.tcl at the typical corner on the design in RESULTS with the SDC: a dict of code,
# figures, derate ({tag {derated plain}} from its "# derate" lines), last (its last line) and out.
proc report {results sdc} {
    set saved {}
    foreach {var value} [list REPORT_CORNER typical REPORT_RESULTS $results REPORT_SDC $sdc REPORT_LIBS $::libs] {
        if {[info exists ::env($var)]} { lappend saved $var $::env($var) }
        set ::env($var) $value
    }
    set code [catch {exec openroad -exit -no_init -threads 1 $::report 2>@1} out]
    foreach var {REPORT_CORNER REPORT_RESULTS REPORT_SDC REPORT_LIBS} { unset ::env($var) }
    foreach {var value} $saved { set ::env($var) $value }
    set figures {}
    set derate {}
    foreach line [split $out \n] {
        if {[regexp {^figure (\S+) (\S+)$} $line -> name value]} { dict set figures $name $value }
        if {[regexp {^# derate (\w+): .* ([0-9.]+) ps derated, ([0-9.]+) ps without$} $line -> tag d p]} { dict set derate $tag [list $d $p] }
    }
    set lines [lsearch -all -inline -not -regexp [split $out \n] {^\s*$}]
    return [dict create code $code figures $figures derate $derate last [lindex $lines end] out $out]
}

# A LEF macro's area in um2 (its SIZE W BY H).
proc lef_area {lef master} {
    if {![regexp "\nMACRO $master\n.*?\n\\s*SIZE (\\S+) BY (\\S+) ;" [slurp $lef] -> w h]} { error "no SIZE of $master in $lef" }
    return [expr {$w * $h}]
}

proc near {a b tol} { expr {[string is double -strict $a] && abs($a - $b) <= $tol} }

if {$have_tools} {
    # The typical Liberty set as the platform lists it for the project's config (run.tcl's way).
    set text [exec make -s -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=[file join $scratch orfs] FLOW_DIR=[file join $root flow] RTL_DIR=[file join $root rtl] print-TC_NLDM_LIB_FILES]
    if {![regexp -line {^TC_NLDM_LIB_FILES: (.+)$} $text -> libs]} { error "no TC_NLDM_LIB_FILES: $text" }
    set libs [string trim $libs]
    set design [file join $scratch design]
    # The design's clock port is named as the product's reference clock.
    set built [build $design clk_ref clk_ref]
    set base [report $design [sdc base clk_ref 0.95 1.05]]
    set late [report $design [sdc late clk_ref 0.95 1.10]]
    set early [report $design [sdc early clk_ref 1.05 1.05]]
}

test flow-30 {the tiny design builds; report.tcl runs on it, exit 0, every figure a number, "report: done" last} -constraints openroad -body {
    set f [dict get $base figures]
    list [lindex $built 0] [file exists [file join $design 6_final.odb]] [dict get $base code] [dict get $base last] \
        [lsort [dict keys $f]] [lsort -unique [lmap v [dict values $f] { string is double -strict $v }]]
} -result {0 1 0 {report: done} {cell_count core_area_um2 derate_early_pct derate_late_pct hold_slack_ps power_uw setup_slack_ps stdcell_area_um2} 1}

test flow-31 {the path measured is the chain, well over 300 ps; the SDC's 0.95 / 1.05 reads 5.000 % both ways} -constraints openroad -body {
    set f [dict get $base figures]
    lassign [dict get $base derate late] dl pl
    list [regexp -line {^# derate late: ff0/QN -> ff1/D, } [dict get $base out]] [expr {$pl > 400.0}] \
        [near [dict get $f derate_late_pct] 5.0 0.001] [near [dict get $f derate_early_pct] 5.0 0.001]
} -result {1 1 1 1}

test flow-32 {a late derate of 1.10 reads 10.000 %, the early one staying 5.000 %} -constraints openroad -body {
    set f [dict get $late figures]
    list [dict get $late code] [near [dict get $f derate_late_pct] 10.0 0.001] [near [dict get $f derate_early_pct] 5.0 0.001] \
        [format %.3f [dict get $f derate_late_pct]]
} -result {0 1 1 10.000}

test flow-33 {an early derate the wrong way round (1.05) reads -5.000 %, the late one staying 5.000 %} -constraints openroad -body {
    set f [dict get $early figures]
    list [dict get $early code] [near [dict get $f derate_early_pct] -5.0 0.001] [near [dict get $f derate_late_pct] 5.0 0.001] \
        [format %.3f [dict get $f derate_early_pct]]
} -result {0 1 1 -5.000}

# The setup slack is the late path's: 5 % more late derate takes 5 % of the launch path (the
# chain, P ps without derate, and the flop's clock-to-output, under 100 ps) off it, and leaves the
# hold slack; 10 % more early derate adds 10 % of the early path to the hold slack and leaves the
# setup slack. A setup and hold swapped, or the wrong sign, fails.
test flow-34 {setup slack moves with the late derate only, hold slack with the early one only} -constraints openroad -body {
    set b [dict get $base figures]
    set ds_late [expr {[dict get $late figures setup_slack_ps] - [dict get $b setup_slack_ps]}]
    set dh_late [expr {[dict get $late figures hold_slack_ps] - [dict get $b hold_slack_ps]}]
    set ds_early [expr {[dict get $early figures setup_slack_ps] - [dict get $b setup_slack_ps]}]
    set dh_early [expr {[dict get $early figures hold_slack_ps] - [dict get $b hold_slack_ps]}]
    set pl [lindex [dict get $base derate late] 1]
    set pe [lindex [dict get $base derate early] 1]
    list [expr {$ds_late <= -0.05 * $pl && $ds_late >= -0.05 * ($pl + 100.0)}] [expr {abs($dh_late) < 0.01}] \
        [expr {$dh_early >= 0.10 * $pe && $dh_early <= 0.10 * ($pe + 100.0)}] [expr {abs($ds_early) < 0.01}] \
        [expr {[dict get $b setup_slack_ps] > 0 && [dict get $b setup_slack_ps] < 1000.0 - $pl}] [expr {[dict get $b hold_slack_ps] > 0.9 * $pe}]
} -result {1 1 1 1 1 1}

test flow-35 {cells: every cell of the netlist, not the tap and decap; their area from the LEF's sizes; the core's area} -constraints openroad -body {
    set f [dict get $base figures]
    regexp -line {^instances (\d+)$} [lindex $built 1] -> ninst
    set lef [lindex $leffiles 1]
    set area [expr {2 * [lef_area $lef DFFHQNx1_ASAP7_75t_R] + $ninv * [lef_area $lef INVx1_ASAP7_75t_R]}]
    list $ninst [dict get $f cell_count] [near [dict get $f stdcell_area_um2] $area 1e-6] [format %.4f $area] \
        [near [dict get $f core_area_um2] [expr {8.64 * 8.64}] 1e-6]
} -result {44 42 1 2.3328 1}

test flow-36 {power: report_power's total, in uW, above nothing} -constraints openroad -body {
    set p [dict get $base figures power_uw]
    regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [dict get $base out] -> total
    list [expr {$p > 0}] [near $p [expr {$total * 1e6}] 1e-9]
} -result {1 1}

test flow-37 {the clock on a port that reaches no register: report.tcl fails, naming the unclocked pins} -constraints openroad -body {
    set dir [file join $scratch design-noclock]
    set b [build $dir clk_ref clk_ref aux]
    set r [report $dir [sdc noclock aux 0.95 1.05]]
    list [lindex $b 0] [expr {[dict get $r code] != 0}] [regexp {2 register clock pins have no clock, the first ff[01]/CLK} [dict get $r out]] \
        [regexp -line {^report: done} [dict get $r out]] [dict size [dict get $r figures]]
} -result {0 1 1 0 0}

test flow-38 {one register of two that the clock does not reach: report.tcl fails, naming it} -constraints openroad -body {
    set dir [file join $scratch design-aux]
    set b [build $dir clk_ref aux]
    set r [report $dir [sdc one-clock clk_ref 0.95 1.05]]
    list [lindex $b 0] [expr {[dict get $r code] != 0}] \
        [regexp {1 register clock pins have no clock, the first ff1/CLK} [dict get $r out]] [regexp -line {^report: done} [dict get $r out]]
} -result {0 1 1 0}

test flow-39 {a missing 6_final.spef: report.tcl fails, naming it} -constraints openroad -body {
    set dir [file join $scratch nospef]
    file mkdir $dir
    file copy -force [file join $design 6_final.odb] $dir
    set r [report $dir [sdc nospef clk_ref 0.95 1.05]]
    list [expr {[dict get $r code] != 0}] [regexp {no file \S*/nospef/6_final.spef} [dict get $r out]] \
        [regexp -line {^report: done} [dict get $r out]] [dict size [dict get $r figures]]
} -result {1 1 0 0}

test flow-40 {an output without its setup check and an input without its hold check (no -max, no -min delay): report.tcl fails, naming both} -constraints openroad -body {
    set r [report $design [sdc nocheck clk_ref 0.95 1.05 {"set_output_delay -clock clk -max *" "set_input_delay -clock clk -min *"}]]
    list [expr {[dict get $r code] != 0}] [regexp {2 port checks have no path, among them dout \(setup\), din \(hold\)} [dict get $r out]] \
        [regexp -line {^report: done} [dict get $r out]]
} -result {1 1 0}

# The port check leaves out the clocks' inputs; a clock port is a clock whatever its name. The same
# design with its clock port named clk must read as the one named clk_ref.
test flow-42 {a design whose clock port is named clk: report.tcl runs, the slacks as with clk_ref} -constraints openroad -body {
    set dir [file join $scratch design-clk]
    set b [build $dir clk clk]
    set r [report $dir [sdc clk clk 0.95 1.05]]
    set f [dict get $r figures]
    list [lindex $b 0] [dict get $r code] [dict get $r last] \
        [expr {[dict exists $f setup_slack_ps] && [near [dict get $f setup_slack_ps] [dict get $base figures setup_slack_ps] 0.01]}]
} -result {0 0 {report: done} 1}

# A clock of another operating mode on the clock's port (a second, faster clock with -add,
# physically exclusive with the first): named in ::power_clocks_left_out, report.tcl deletes it
# before the power, which is then the base's; not named, the power is higher (the faster clock
# drives the registers); a name that is no clock stops it. And ::liberty_corner is the corner
# that report.tcl times: an SDC that sets its clock's period from it reads "typical" here.
proc sdc_fast_mode {name left_out} {
    set path [sdc $name clk_ref 0.95 1.05]
    set text [slurp $path]
    append text "create_clock -name clk_fast -add -period 250 \[get_ports clk_ref\]\n"
    append text "set_clock_groups -physically_exclusive -group \[get_clocks clk\] -group \[get_clocks clk_fast\]\n"
    if {$left_out ne ""} { append text "set ::power_clocks_left_out {$left_out}\n" }
    spit $path $text
    return $path
}
test flow-43 {a clock named in ::power_clocks_left_out: deleted before the power (the base's power), a faster one not named raises it, a name that is no clock fails} -constraints openroad -body {
    set left [report $design [sdc_fast_mode fast-left clk_fast]]
    set kept [report $design [sdc_fast_mode fast-kept ""]]
    set wrong [report $design [sdc_fast_mode fast-wrong clk_none]]
    set p0 [dict get $base figures power_uw]
    list [dict get $left code] [near [dict get $left figures power_uw] $p0 [expr {1e-6 * $p0}]] \
        [expr {[dict get $kept figures power_uw] > 1.5 * $p0}] \
        [expr {[dict get $wrong code] != 0}] [regexp {power_clocks_left_out names clk_none, which is no clock} [dict get $wrong out]]
} -result {0 1 1 1 1}

test flow-44 {::liberty_corner is the corner report.tcl times: an SDC whose period it sets reads typical} -constraints openroad -body {
    set path [file join $scratch corner.sdc]
    set text [slurp [sdc corner-base clk_ref 0.95 1.05]]
    set text [string map {"create_clock -name clk -period 1000" "create_clock -name clk -period [expr {$::liberty_corner eq {typical} ? 1000 : 3000}]"} $text]
    spit $path $text
    set r [report $design $path]
    list [dict get $r code] [near [dict get $r figures setup_slack_ps] [dict get $base figures setup_slack_ps] 0.01]
} -result {0 1}

# ================================================================== port_check.tcl in OpenSTA
# flow/port_check.tcl --netlist on a small design written here, at the platform's slow Liberty
# set (the flow's SLOW_LIB_FILES for the project's config): the input a straight to the output y
# (no cell: its slack is known exactly, 1000 - 200 - 300 = 500 ps), and a DFFHQNx1_ASAP7_75t_R
# clocked by clk to the output q (less than the 1000 - 300 ps of a zero delay, more than y's).
# The clean SDC passes; q's budget against a second clock clk2 whose edge comes 100 ps after
# clk's fails with "negative setup slack at an output", naming q, clk and clk2; an output with no
# budget fails as unconstrained; a missing netlist, SDC or Liberty file fails, naming it; a
# netlist that does not link (a cell no library holds) fails as the timer's stop. These tests
# need sta and the flow's platform; where they are missing they fail (flow-50), never skipped.
set have_sta [expr {$have_tools && [auto_execok sta] ne ""}]
test flow-50 {sta and the flow's asap7 platform are there} -body { set have_sta } -result 1
set port_check [file join $root flow port_check.tcl]
set slow_libs ""
if {$have_sta} {
    set text [exec make -s -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=[file join $scratch orfs] FLOW_DIR=[file join $root flow] RTL_DIR=[file join $root rtl] print-SLOW_LIB_FILES]
    if {![regexp -line {^SLOW_LIB_FILES: (.+)$} $text -> slow_libs]} { error "no SLOW_LIB_FILES: $text" }
    set slow_libs [string trim $slow_libs]
}
set small_v [file join $scratch small.v]
spit $small_v "module small (clk, clk2, a, d, y, q);\n  input clk, clk2, a, d;\n  output y, q;\n  assign y = a;\n\
  DFFHQNx1_ASAP7_75t_R ff (.CLK(clk), .D(d), .QN(q));\nendmodule\n"
# The SDC: clk and clk2 (1000 ps, clk2's edge 100 ps after clk's), a's and d's input delays,
# y's and q's output delays (q against QCLK); the lines that match a glob pattern of DROP left out.
proc small_sdc {name qclk {drop {}}} {
    set lines [list "create_clock -name clk -period 1000 \[get_ports clk\]" \
        "create_clock -name clk2 -period 1000 -waveform {100 600} \[get_ports clk2\]" \
        "set_input_delay -clock clk -max 200 \[get_ports {a d}\]" \
        "set_output_delay -clock clk -max 300 \[get_ports y\]" \
        "set_output_delay -clock $qclk -max 300 \[get_ports q\]"]
    foreach pattern $drop { set lines [lsearch -all -inline -not -glob $lines $pattern] }
    set path [file join $::scratch $name.sdc]
    spit $path [join $lines \n]\n
    return $path
}
# port_check.tcl --netlist ... : a dict of code, figures ("NAME = VALUE"), fails ("port_check:
# FAIL: " lines), buses ({bus {slack port start_clock end_clock}} of its '#' lines) and out.
proc port_run {name netlist sdc libs} {
    lassign [exec_code [list tclsh $::port_check --out [file join $::scratch pc-$name] --netlist $netlist \
        --top small --sdc $sdc --libs $libs 2>@1]] code out
    set figures {}
    set fails {}
    set buses {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> n v]} { dict set figures $n $v }
        if {[regexp {^port_check: FAIL: (.*)$} $line -> msg]} { lappend fails $msg }
        if {[regexp {^# (\S+): setup slack (\S+) ps \((\S+)\), launched by (\S+), required against (\S+)$} $line -> b sl p sc ec]} {
            dict set buses $b [list $sl $p $sc $ec]
        }
    }
    return [dict create code $code figures $figures fails $fails buses $buses out $out]
}

test flow-51 {the small design: exit 0, y's slack 500 ps exactly, q's between 500 and 700 ps, the least figure y's, 2 outputs, "port_check: pass"} -constraints openroad -body {
    set r [port_run clean $small_v [small_sdc clean clk] $slow_libs]
    set b [dict get $r buses]
    set q [lindex [dict get $b q] 0]
    list [dict get $r code] [dict get $b y] [expr {$q > 500 && $q < 700}] \
        [dict get $r figures output_setup_slack_ps] [dict get $r figures outputs] \
        [lindex [split [string trim [dict get $r out]] \n] end]
} -result {0 {500.00 y clk clk} 1 500.00 2 {port_check: pass}}

test flow-52 {q's budget against clk2 (100 ps after clk): fails with negative setup slack, naming q, clk and clk2; y still 500 ps} -constraints openroad -body {
    set r [port_run wrongclk $small_v [small_sdc wrongclk clk2] $slow_libs]
    set b [dict get $r buses]
    list [dict get $r code] [lrange [dict get $b q] 1 end] [expr {[lindex [dict get $b q] 0] < 0}] [dict get $b y] \
        [dict get $r fails]
} -match glob -result {1 {q clk clk2} 1 {500.00 y clk clk} {{negative setup slack at an output: q -* ps, launched by clk (ff/QN), required against clk2}}}

test flow-53 {an output with no budget fails as unconstrained, naming it} -constraints openroad -body {
    set r [port_run loose $small_v [small_sdc loose clk {"set_output_delay * q\]"}] $slow_libs]
    list [dict get $r code] [dict get $r fails]
} -result {1 {{unconstrained output: q (no timed path to it)}}}

test flow-54 {a missing netlist, SDC or Liberty file fails, naming it; no figure printed} -constraints openroad -body {
    set sdc [small_sdc missing clk]
    set out {}
    foreach {what v s l} [list netlist [file join $scratch none.v] $sdc $slow_libs sdc $small_v [file join $scratch none.sdc] $slow_libs \
                              lib $small_v $sdc [concat $slow_libs [list [file join $scratch none.lib]]]] {
        set r [port_run missing-$what $v $s $l]
        lappend out [dict get $r code] [dict size [dict get $r figures]] [dict get $r fails]
    }
    set out
} -match glob -result {1 0 {{no file */none.v}} 1 0 {{no file */none.sdc}} 1 0 {{no file */none.lib}}}

test flow-55 {a netlist that does not link (a cell no library holds): fails as the timer's stop} -constraints openroad -body {
    set v [file join $scratch nolink.v]
    spit $v [string map {DFFHQNx1_ASAP7_75t_R NO_SUCH_CELL} [slurp $small_v]]
    set r [port_run nolink $v [small_sdc nolink clk] $slow_libs]
    list [dict get $r code] [dict size [dict get $r figures]] [dict get $r fails]
} -match glob -result {1 0 {{the timer stopped (exit *; its output: *port_sta.log)}}}

# An output timed against two clocks (q's budget against clk, met, and with -add_delay against
# clk2, 100 ps later, not met), in either order of the lines: the port's slack is the worse of
# the two, and the check fails naming clk2.
test flow-57 {an output with budgets against two clocks: its worst over both, in either order of the lines} -constraints openroad -body {
    set out {}
    foreach {name first second} {clk-first clk clk2 clk2-first clk2 clk} {
        set path [small_sdc two-$name clk {"set_output_delay * q\]"}]
        set text [slurp $path]
        append text "set_output_delay -clock $first -max 300 \[get_ports q\]\n"
        append text "set_output_delay -clock $second -max 300 -add_delay \[get_ports q\]\n"
        spit $path $text
        set r [port_run two-$name $small_v $path $slow_libs]
        lappend out [dict get $r code] [lrange [dict get [dict get $r buses] q] 2 3] [llength [dict get $r fails]]
    }
    set out
} -result {1 {clk clk2} 1 1 {clk clk2} 1}

test flow-56 {usage: a part of --netlist --top --sdc --libs without the others is refused (exit 2)} -body {
    set code [catch {exec tclsh $port_check --netlist $small_v 2>@1} out options]
    lindex [dict get $options -errorcode] 2
} -result 2

file delete -force $scratch
cleanupTests
