#!/usr/bin/env tclsh
# port_check.tcl: the budgets of the logic's output ports (flow/deltatile_ctrl.sdc) against the
# logic as the flow synthesises it, at the slow Liberty corner, in minutes where the whole flow
# takes some twenty: a budget that a register and its output inverter cannot meet before the
# layout (a line written against the wrong clock, a number mistyped) fails here.
#
#   tclsh flow/port_check.tcl [--out DIR]     the flow's synthesis (`make synth` of the stock
#                                             flow with flow/config.mk, one core) in DIR/orfs,
#                                             then the check on its netlist (1_2_yosys.v)
#   tclsh flow/port_check.tcl --netlist V --top NAME --sdc SDC --libs "LIB ..." [--out DIR]
#                                             the check alone on a given netlist (the tests)
# DIR: $SIGNOFF_DIR when set, else build/port_check.
#
# The check: flow/port_sta.tcl in OpenSTA (`sta`, one thread) reads the slow corner's Liberty
# files (the flow's SLOW_LIB_FILES), the netlist and the SDC, clocks ideal (before the tree the
# SDC's budgets count from the ports), and prints every output port's worst setup path. Every
# output must be timed (an output with no path to it has no budget) and every one's setup slack
# must be 0 or more; an output timed against several clocks is judged by the worst of them
# (flow/port_sta.tcl). On the clean logic the least is 282.02 ps (band, fast, hold, icode and k
# alike, against clk_ref) and the ratio outputs' 427.02 ps (against clk_div); with
# tests/faults/sdc_ratio_ref_clock.patch the ratio's -3513.28 ps against clk_ref (`tclsh
# flow/port_check.tcl` in the working tree and on a patched copy of flow/ and rtl/,
# build/pc_clean and build/pc_patched_out, 2026-12-22 11:33 to 11:35 UTC: 46.1 and 51.2 s of
# wall time). The routed design's slacks are the flow bench's.
# Only the outputs: the inputs' paths on the netlist before the flow's repair are not the
# design's (rst_n, unbuffered, reaches every register's reset pin some 2.3 ns late).
# Prints one '#' line per output bus (its worst bit), then
#   output_setup_slack_ps   the least over every output (ps)
#   outputs                 the outputs timed
#   cpu_s, wall_s
# and "port_check: pass", or "port_check: FAIL: ..." with exit 1: "negative setup slack at an
# output" (the worst output's path, its launching clock and the clock it is required against),
# "unconstrained output", or why the check could not run (a missing file or tool, a stopped
# synthesis or timer, output that does not parse).
set root [file normalize [file join [file dirname [info script]] ..]]
set flowdir [file join $root flow]

proc fail {msg} {
    puts "port_check: FAIL: $msg"
    exit 1
}
proc usage {} {
    puts stderr "usage: tclsh flow/port_check.tcl \[--out DIR\] \[--netlist V --top NAME --sdc SDC --libs LIBS\]"
    exit 2
}

set out ""
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set out $env(SIGNOFF_DIR) }
if {$out eq ""} { set out [file join $root build port_check] }
set given [dict create]
set args $argv
while {[llength $args]} {
    set args [lassign $args opt]
    if {$opt ni {--out --netlist --top --sdc --libs} || ![llength $args]} usage
    set args [lassign $args value]
    if {$opt eq "--out"} { set out $value } else { dict set given [string range $opt 2 end] $value }
}
if {[dict size $given] != 0 && [dict size $given] != 4} usage
set out [file normalize $out]
file mkdir $out
set t0 [clock milliseconds]
set cpu 0.0

# Runs a command with bash's time (user + system added to ::cpu), its output to a log file;
# returns the exit code.
proc timed {log args} {
    set tf [file join $::out .time]
    set script {TIMEFORMAT='%3U %3S'; { time "$@" > "$RUN_LOG" 2>&1 ; } 2> "$RUN_TIME"}
    set ::env(RUN_LOG) $log
    set ::env(RUN_TIME) $tf
    set code [catch {exec bash -c $script bash {*}$args} msg opts]
    if {[file exists $tf]} {
        set f [open $tf]; set t [string trim [read $f]]; close $f
        if {[regexp {([0-9.]+)\s+([0-9.]+)$} $t -> u s]} { set ::cpu [expr {$::cpu + $u + $s}] }
        file delete -force $tf
    }
    return $code
}

if {[dict size $given] == 4} {
    set netlist [file normalize [dict get $given netlist]]
    set top [dict get $given top]
    set sdc [file normalize [dict get $given sdc]]
    set libs [dict get $given libs]
    set what "$netlist"
} else {
    foreach tool {make yosys} {
        if {[auto_execok $tool] eq ""} { fail "missing tool: $tool" }
    }
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set to the flow's folder"
    }
    set work [file join $out orfs]
    set make_args [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flowdir config.mk] \
        WORK_HOME=$work FLOW_DIR=$flowdir RTL_DIR=[file join $root rtl] NUM_CORES=1]
    if {[timed [file join $out synth.log] {*}$make_args synth]} {
        fail "the flow's synthesis stopped (its output: [file join $out synth.log])"
    }
    set netlist [file join $work results asap7 deltatile_ctrl base 1_2_yosys.v]
    set top deltatile_ctrl
    set sdc [file join $flowdir deltatile_ctrl.sdc]
    if {[catch {exec make -s {*}[lrange $make_args 1 end] print-SLOW_LIB_FILES} text]
        || ![regexp -line {^SLOW_LIB_FILES: (.+)$} $text -> libs] || [string trim $libs] eq ""} {
        fail "the flow's variable SLOW_LIB_FILES could not be read"
    }
    set libs [string trim $libs]
    set what "the flow's synthesis of $top (1_2_yosys.v)"
}
foreach f [concat $libs [list $netlist $sdc]] {
    if {![file readable $f]} { fail "no file $f" }
}
if {[auto_execok sta] eq ""} { fail "missing tool: sta (OpenSTA)" }

set ::env(PORT_LIBS) $libs
set ::env(PORT_NETLIST) $netlist
set ::env(PORT_TOP) $top
set ::env(PORT_SDC) $sdc
set log [file join $out port_sta.log]
set code [timed $log sta -no_init -no_splash -exit -threads 1 [file join $flowdir port_sta.tcl]]
set f [open $log]; set text [read $f]; close $f
if {$code || ![regexp -line {^port_sta: done$} $text]} {
    fail "the timer stopped (exit $code; its output: $log)"
}

# One line per output: "port NAME SLACK STARTPOINT START_CLOCK END_CLOCK" or "unconstrained NAME".
set ports [dict create]
set loose {}
foreach line [split $text \n] {
    if {[regexp {^port (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> name slack from sclk eclk]} {
        if {![string is double -strict $slack] || abs($slack) > 1e9} { fail "port $name: slack '$slack' is not a number" }
        dict set ports $name [list $slack $from $sclk $eclk]
    } elseif {[regexp {^unconstrained (\S+)$} $line -> name]} {
        lappend loose $name
    } elseif {[string match "port *" $line] || [string match "unconstrained*" $line]} {
        fail "unparsed line '$line' in $log"
    }
}
if {[dict size $ports] + [llength $loose] == 0} { fail "no output port in $log" }

# The worst bit of each bus (a name less its index), in the order of the names.
set worst [dict create]
dict for {name v} $ports {
    regsub {\[\d+\]$} $name {} bus
    if {![dict exists $worst $bus] || [lindex $v 0] < [lindex [dict get $worst $bus] 1 0]} {
        dict set worst $bus [list $name $v]
    }
}
puts "# port_check: $what, slow Liberty corner, [file tail $sdc], clocks ideal"
foreach bus [lsort -dictionary [dict keys $worst]] {
    lassign [dict get $worst $bus] name v
    lassign $v slack from sclk eclk
    puts [format "# %s: setup slack %.2f ps (%s), launched by %s, required against %s" $bus $slack $name $sclk $eclk]
}
set least ""
set at ""
dict for {name v} $ports {
    if {$least eq "" || [lindex $v 0] < $least} { set least [lindex $v 0]; set at $name }
}
if {$least ne ""} { puts [format "output_setup_slack_ps = %.2f" $least] }
puts "outputs = [dict size $ports]"
puts [format "cpu_s = %.1f" $cpu]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {[llength $loose]} { fail "unconstrained output: [join $loose {, }] (no timed path to it)" }
if {$least < 0} {
    lassign [dict get $ports $at] slack from sclk eclk
    fail [format "negative setup slack at an output: %s %.2f ps, launched by %s (%s), required against %s" \
              $at $slack $sclk $from $eclk]
}
puts "port_check: pass"
