# The power bench's change to loopdeck's deck (benches/power.tcl). Tests: tests/test_power.tcl.

namespace eval power {}

# TEXT without the line `vdd vdd 0 {vdd}` and the initial condition v(vdd)=..., when no other
# element line names the node vdd; unchanged when that line is not there. Fails when the node is
# used elsewhere.
proc power::drop_idle_vdd {text} {
    set out {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^vdd\s+vdd\s+0\s+\{vdd\}\s*$} $line]} { set found 1; continue }
        lappend out $line
    }
    if {!$found} { return $text }
    foreach line $out {
        if {[regexp {^\s*[*.+]} $line] || [string trim $line] eq ""} { continue }
        if {[lsearch -exact [regexp -all -inline {\S+} [lindex [split $line =] 0]] vdd] > 0} {
            return -code error "the split deck's node vdd is used by '$line'"
        }
    }
    set text [join $out \n]
    regsub -all { v\(vdd\)=[-0-9.eE+]+} $text {} text
    return $text
}

