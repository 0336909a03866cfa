# report.tcl: the figures of the routed logic at one Liberty corner, in OpenROAD (flow/run.tcl
# runs it once a corner: `openroad -exit -no_init flow/report.tcl`, one corner loaded a session,
# so that no corner's latency mixes with another's).
#
# Environment: REPORT_CORNER (slow, fast or typical), REPORT_RESULTS (the flow's results folder:
# 6_final.odb and 6_final.spef), REPORT_SDC (flow/deltatile_ctrl.sdc), REPORT_LIBS (the corner's
# Liberty files, as the platform's config lists them).
#
# Prints "figure NAME VALUE" lines, then "report: done":
#   setup_slack_ps, hold_slack_ps   worst slack of every timing check (setup and recovery; hold
#                                   and removal), clocks propagated, the SDC's derate applied
#   derate_late_pct, derate_early_pct
#                                   the derate that the timing applied, measured: the data path
#                                   delay of a long register-to-register path (late: its setup
#                                   path; early: the shortest path between the same pins) with the
#                                   SDC's derate against the same path with the derate set to 1,
#                                   in percent above 1 (late) and below 1 (early)
#   cell_count, stdcell_area_um2    logic cells (masters of type CORE: no fill, tap or decap) and
#                                   their area; core_area_um2 the core's area
#   power_uw                        report_power's total at the reference's 250 MHz with
#                                   OpenSTA's default activity (an estimate), the clocks that
#                                   the SDC names in ::power_clocks_left_out deleted first
# Stops with an error (openroad exits non-zero) when a file is missing, the design has a
# register with no clock, a port has no setup or no hold path, or a figure cannot be formed.

foreach var {REPORT_CORNER REPORT_RESULTS REPORT_SDC REPORT_LIBS} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "report.tcl: $var is not set" }
}
set corner $::env(REPORT_CORNER)
set results $::env(REPORT_RESULTS)
foreach f [list $results/6_final.odb $results/6_final.spef $::env(REPORT_SDC) {*}$::env(REPORT_LIBS)] {
    if {![file exists $f]} { error "report.tcl: no file $f" }
}

read_db $results/6_final.odb
foreach lib $::env(REPORT_LIBS) { read_liberty $lib }
# The tree is built: the SDC's port budgets count from its mean arrival (the SDC says which).
# The SDC may state a clock at this Liberty corner's own rate (::liberty_corner: slow, fast or
# typical; flow/deltatile_ctrl.sdc's band-search clock).
set ::clock_tree_built 1
set ::liberty_corner $corner
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

# Every register must be clocked: a register that no clock reaches would leave its paths out of
# the slacks below.
set unclocked {}
foreach pin [get_pins -of_objects [all_registers] -filter "is_clock==1"] {
    if {[llength [get_property $pin clocks]] == 0} { lappend unclocked [get_full_name $pin] }
}
if {[llength $unclocked]} {
    error "report.tcl: [llength $unclocked] register clock pins have no clock, the first [lindex $unclocked 0]"
}

# Every port has its checks: each output a setup and a hold path to it, each input but the
# clocks' own ports a setup and a hold path from it. An SDC line can remove another (a set_output_delay
# without -add_delay replaces the port's delays against another clock,
# docs/failures/sdc-output-delay-replaced.md), and a check that is not there shows no slack.
set unchecked {}
foreach port [all_outputs] {
    foreach kind {max min} {
        if {![llength [find_timing_paths -path_delay $kind -to $port -group_path_count 1]]} {
            lappend unchecked "[get_full_name $port] ([expr {$kind eq "max" ? "setup" : "hold"}])"
        }
    }
}
set clock_ports {}
foreach clock [all_clocks] {
    foreach src [get_property $clock sources] { lappend clock_ports [get_full_name $src] }
}
foreach port [all_inputs] {
    if {[get_full_name $port] in $clock_ports} continue
    foreach kind {max min} {
        if {![llength [find_timing_paths -path_delay $kind -from $port -group_path_count 1]]} {
            lappend unchecked "[get_full_name $port] ([expr {$kind eq "max" ? "setup" : "hold"}])"
        }
    }
}
if {[llength $unchecked]} {
    error "report.tcl: [llength $unchecked] port checks have no path, among them [join [lrange $unchecked 0 4] {, }]"
}

proc figure {name value} {
    if {![string is double -strict $value]} { error "report.tcl: figure $name is '$value'" }
    puts "figure $name $value"
}

figure setup_slack_ps [worst_slack -max]
figure hold_slack_ps [worst_slack -min]
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

# Cells and area from the database.
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
set ncells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE"} {
        incr ncells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
set core [$block getCoreArea]
figure cell_count $ncells
figure stdcell_area_um2 $area
figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

# Power: report_power's table; its Total line's last column is the total, in watts. Clocks that
# the SDC names in ::power_clocks_left_out (those of another operating mode on a port that
# another clock already drives, such as a rate that only a search makes) are deleted first, so
# that the power is the one at the clocks of normal operation.
if {[info exists ::power_clocks_left_out]} {
    foreach name $::power_clocks_left_out {
        set clk [get_clocks -quiet $name]
        if {![llength $clk]} { error "report.tcl: power_clocks_left_out names $name, which is no clock" }
        delete_clock $clk
    }
}
sta::redirect_string_begin
report_power -digits 5
set ptext [sta::redirect_string_end]
puts $ptext
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $ptext -> total]} {
    error "report.tcl: no Total line in report_power"
}
figure power_uw [expr {$total * 1e6}]
# The derate, measured: of the 100 worst setup paths between registers, the one whose data path
# (launch register's output to capture register's input) is longest, and the shortest path
# between the same two pins; their data path delays with the SDC's derate (late for the setup
# path, early for the other), then on the same paths with the derate set to 1. A long path keeps
# the float rounding of the arrivals (about 0.01 ps) far below the figure's last digit. Last,
# since it changes the SDC.
proc path_data_delay {kind from to} {
    set pes [find_timing_paths -path_delay $kind -from $from -to $to -group_path_count 1]
    if {[llength $pes] == 0} { error "report.tcl: no $kind path from [get_full_name $from] to [get_full_name $to]" }
    set pts [get_property [lindex $pes 0] points]
    return [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
}
set pes [find_timing_paths -path_delay max -from [all_registers -clock_pins] \
             -to [all_registers -data_pins] -group_path_count 100 -endpoint_path_count 1]
if {[llength $pes] == 0} { error "report.tcl: no setup path between registers" }
set longest -1.0
set from ""
foreach pe $pes {
    set pts [get_property $pe points]
    set d [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
    if {$d > $longest} {
        set longest $d
        set from [get_pins [get_full_name [get_property $pe startpoint]]]
        set to [get_pins [get_full_name [get_property $pe endpoint]]]
    }
}
# The arrivals are single-precision times (about 0.0003 ps at a few ns), so a path of 300 ps or
# more reads the derate to better than 0.0005 %; run.tcl prints it to 0.001 %.
if {$longest < 300.0} { error "report.tcl: the longest of the worst setup paths is [format %.1f $longest] ps, too short to read the derate" }
set measured {}
foreach {kind tag} {max late min early} { lappend measured [list $kind $tag [path_data_delay $kind $from $to]] }
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach m $measured {
    lassign $m kind tag d_derated
    set d_plain [path_data_delay $kind $from $to]
    if {$d_plain <= 0} { error "report.tcl: the $tag path has no delay" }
    puts "# derate $tag: [get_full_name $from] -> [get_full_name $to], [format %.3f $d_derated] ps derated, [format %.3f $d_plain] ps without"
    # late: how far above 1 the setup path's delays were taken; early: how far below 1 the other
    # path's (a derate the wrong way round reads negative)
    set ratio [expr {$d_derated / $d_plain}]
    figure derate_${tag}_pct [expr {$tag eq "late" ? ($ratio - 1.0) * 100.0 : (1.0 - $ratio) * 100.0}]
}

puts "report: done"
