# The specification's corners (section 3 of the specification), for decks run outside signoff:
# process, supply, temperature and the parameters rfac, cfac and wire_c. signoff writes the same
# lines into $SIGNOFF_HEADER from signoff/deltatile.limits.toml; tests/test_corners.py holds this
# table equal to that file.

set ::corners {
    tt {process tt vdd 0.700 temp 25  rfac 1.0 cfac 1.0 wire_c 0.15e-15}
    ss {process ss vdd 0.665 temp 125 rfac 1.2 cfac 1.2 wire_c 0.15e-15}
    ff {process ff vdd 0.735 temp -40 rfac 0.8 cfac 0.8 wire_c 0.15e-15}
}

# The corner's entry, or an error naming the corners that exist.
proc corner {name} {
    if {![dict exists $::corners $name]} {
        return -code error "no corner '$name': the corners are [join [dict keys $::corners] {, }]"
    }
    return [dict get $::corners $name]
}

# 1 when VDD (V) and TEMP (C) are the corner's own supply and temperature, 0 at any other point
# (a crossing of the supply's and the temperature's ends that a row's `at` runs); an error for a
# corner that does not exist or a value that is not a number.
proc corner_own_point {name vdd temp} {
    set c [corner $name]
    foreach {what value} [list vdd $vdd temp $temp] {
        if {![string is double -strict $value]} { return -code error "corner_own_point: $what '$value' is not a number" }
    }
    return [expr {abs($vdd - [dict get $c vdd]) < 1e-9 && abs($temp - [dict get $c temp]) < 1e-9}]
}

# The header of a deck at one corner: models, temperature and parameters. Options may override
# temp and wire_c (the ring rows run each corner at -40 and 125 C; make wireload doubles wire_c).
proc corner_header {name args} {
    set c [corner $name]
    foreach {key value} $args { dict set c $key $value }
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set process [string toupper [dict get $c process]]
    set lines [list ".include $root/asap7/models/ngspice/7nm_$process.pm" \
        ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"]
    foreach key {rfac cfac wire_c} { lappend lines ".param $key=[dict get $c $key]" }
    return [join $lines \n]\n
}
