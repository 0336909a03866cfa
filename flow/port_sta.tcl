# port_sta.tcl: the output ports' setup timing of a netlist under its SDC, one Liberty corner, in
# OpenSTA (`sta`); flow/port_check.tcl runs it and judges what it prints. From the environment:
#   PORT_LIBS      the corner's Liberty files (a Tcl list)
#   PORT_NETLIST   the netlist (Verilog), PORT_TOP its top module
#   PORT_SDC       the constraints
# Prints, for every output port, its worst setup path over every clock that it is timed against: "port NAME SLACK STARTPOINT START_CLOCK
# END_CLOCK" (times in the Liberty's unit: ps on asap7), or "unconstrained NAME" where no path
# to it is timed; then "port_sta: done". Any error stops it before that line, a leaf instance
# of a cell that no Liberty file holds among them.
foreach var {PORT_LIBS PORT_NETLIST PORT_TOP PORT_SDC} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "port_sta: $var is not set" }
}
foreach f [concat $::env(PORT_LIBS) [list $::env(PORT_NETLIST) $::env(PORT_SDC)]] {
    if {![file readable $f]} { error "port_sta: no file $f" }
}
foreach lib $::env(PORT_LIBS) { read_liberty $lib }
read_verilog $::env(PORT_NETLIST)
link_design $::env(PORT_TOP)
# Every leaf instance a cell of the libraries (link_design makes a black box of any other, whose
# paths would then go untimed without an error).
set known [dict create]
foreach inst [get_cells -hierarchical *] {
    if {[get_property $inst is_hierarchical]} continue
    set ref [get_property $inst ref_name]
    if {![dict exists $known $ref]} { dict set known $ref [llength [get_lib_cells -quiet */$ref]] }
    if {![dict get $known $ref]} { error "port_sta: [get_full_name $inst] is a $ref, which no Liberty file holds" }
}
# The Liberty corner of this check, for an SDC that states a clock at each corner's own rate
# (flow/deltatile_ctrl.sdc): flow/port_check.tcl gives the slow corner's files.
set ::liberty_corner slow
read_sdc $::env(PORT_SDC)
proc clock_name {clk} { expr {$clk eq "" || $clk eq "NULL" ? "none" : [get_property $clk full_name]} }
set names {}
foreach p [all_outputs] { lappend names [get_full_name $p] }
# An output timed against several clocks (a port with a budget against each of two clocks, or
# launched by two clocks of one port) has a worst path in each of their path groups: the least
# slack of them is the port's.
foreach port [lsort -dictionary $names] {
    set pe ""
    foreach path [find_timing_paths -to [get_ports $port] -path_delay max -unconstrained] {
        if {[$path is_unconstrained]} continue
        if {$pe eq "" || [get_property $path slack] < [get_property $pe slack]} { set pe $path }
    }
    if {$pe eq ""} {
        puts "unconstrained $port"
        continue
    }
    puts [format "port %s %.3f %s %s %s" $port [get_property $pe slack] \
        [get_full_name [get_property $pe startpoint]] \
        [clock_name [get_property $pe startpoint_clock]] [clock_name [get_property $pe endpoint_clock]]]
}
puts "port_sta: done"
