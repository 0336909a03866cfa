#!/usr/bin/env tclsh
# Netlists the leaf cells: each xschem schematic under xschem/cells becomes one SPICE file,
# OUTDIR/CELL.spice, holding `.subckt CELL` with its ipin, opin and iopin labels as ports, in the
# order in which they stand in the schematic.
#
# The estimated wire load: after netlisting, every net of the cell other than its supplies gets a
# capacitor of {wire_c} farads to the cell's vss port (Cw_NET). Ports are loaded too, so a net
# between two cells carries at least one wire load from each side. wire_c is a corner parameter
# (0.15 fF; `make wireload` doubles it).
#
# Usage: tclsh scripts/netlist.tcl OUTDIR [CELL ...]     (no CELL: every schematic)
# Exits non-zero when xschem fails, writes no .subckt of the cell's name, or the netlist holds an
# element that this script cannot read.

set root [file normalize [file join [file dirname [info script]] ..]]
set supplies {vdd vss 0 gnd}

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

# The nets an element line touches, by its first letter. Only the elements that a leaf cell of
# this project holds are read: OSDI FinFETs (N, four nodes), resistors and capacitors (two nodes).
proc element_nets {line} {
    set words [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        n {
            if {[llength $words] < 6} { return -code error "a FinFET needs four nodes and a model: $line" }
            return [lrange $words 1 4]
        }
        r - c {
            if {[llength $words] < 4} { return -code error "an R or C needs two nodes and a value: $line" }
            return [lrange $words 1 2]
        }
        default { return -code error "element kind '$kind' is not expected in a leaf cell: $line" }
    }
}

# Adds the wire loads to the text of one netlisted cell. Returns the new text.
proc add_wire_loads {text cell} {
    global supplies
    set out {}
    set nets {}
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        set low [string tolower $trimmed]
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $low -> name rest]} {
            if {$name ne [string tolower $cell]} { return -code error "the netlist names .subckt $name, not $cell" }
            set ports [regexp -all -inline {\S+} $rest]
            set inside 1
            lappend out $line
            continue
        }
        if {$inside && [regexp {^\.ends} $low]} {
            if {"vss" ni $ports} { return -code error "$cell has no vss port to return its wire loads to" }
            foreach net [lsort -dictionary [dict keys $nets]] {
                lappend out "Cw_$net $net vss {wire_c}"
            }
            set inside 0
            lappend out $line
            continue
        }
        if {$inside && $trimmed ne "" && ![string match {[*.+]*} $trimmed]} {
            foreach net [element_nets $trimmed] {
                if {[string tolower $net] ni $supplies} { dict set nets $net 1 }
            }
        }
        lappend out $line
    }
    if {$ports eq {}} { return -code error "the netlist of $cell has no .subckt line" }
    return [join $out \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} { fail "usage: tclsh scripts/netlist.tcl OUTDIR \[CELL ...\]" }
    set outdir [file normalize [lindex $argv 0]]
    set cells [lrange $argv 1 end]
    if {$cells eq {}} {
        foreach path [lsort [glob -nocomplain -directory [file join $root xschem cells] *.sch]] {
            lappend cells [file rootname [file tail $path]]
        }
    }
    if {$cells eq {}} { fail "no schematic under xschem/cells" }
    file mkdir $outdir
    # xschem needs a folder of its own under HOME, which a fresh HOME lacks.
    if {[info exists ::env(HOME)]} { file mkdir [file join $::env(HOME) .xschem] }
    foreach cell $cells {
        set sch [file join $root xschem cells $cell.sch]
        if {![file exists $sch]} { fail "no schematic $sch" }
        set spice [file join $outdir $cell.spice]
        file delete -force $spice
        if {[catch {exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
                --tcl {set undo_type memory} -o $outdir $sch 2>@1} said]} {
            fail "xschem failed on $cell: $said"
        }
        if {![file exists $spice]} { fail "xschem wrote no netlist for $cell: $said" }
        set handle [open $spice]
        set text [read $handle]
        close $handle
        if {[catch {add_wire_loads $text $cell} loaded]} { fail $loaded }
        set handle [open $spice w]
        puts -nonewline $handle $loaded
        close $handle
        puts "netlisted $cell"
    }
}
