#!/usr/bin/env tclsh
# Prints the header of a deck at one corner, for runs outside signoff.
# Usage: tclsh scripts/header.tcl CORNER [temp T] [wire_c C]
source [file join [file dirname [info script]] corners.tcl]
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh scripts/header.tcl CORNER \[temp T\] \[wire_c C\]"
    exit 2
}
if {[catch {corner_header {*}$argv} text]} {
    puts stderr $text
    exit 2
}
puts -nonewline $text
