#!/usr/bin/env tclsh
# Checks the arguments of a make target before anything is simulated or written.
# Usage: tclsh scripts/check_args.tcl corner CORNER [frac FRAC]
# A corner that the specification does not define, a channel whose integer part is outside 12 to
# 24, or a word where a number belongs stops here with a clear error (exit 2).
source [file join [file dirname [info script]] corners.tcl]

proc check_corner {name} {
    if {[catch {corner $name} message]} { return -code error $message }
    return $name
}

proc check_frac {value} {
    # Digits with an optional decimal part only: Tcl would also read hex, exponents, Inf and NaN.
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
        return -code error "FRAC '$value' is not a number: give the channel as N+F, e.g. FRAC=16.125"
    }
    set n [expr {int(floor($value))}]
    if {$n < 12 || $n > 24} {
        return -code error "FRAC $value: the integer part N must be 12 to 24 (3.0 to 6.0 GHz from 250 MHz)"
    }
    return $value
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] % 2 != 0 || [llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/check_args.tcl corner CORNER \[frac FRAC\]"
        exit 2
    }
    foreach {key value} $argv {
        switch -- $key {
            corner { set failed [catch {check_corner $value} message] }
            frac { set failed [catch {check_frac $value} message] }
            default { set failed 1; set message "unknown argument '$key'" }
        }
        if {$failed} {
            puts stderr "error: $message"
            exit 2
        }
    }
}
