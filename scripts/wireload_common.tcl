# What scripts/wireload.tcl (the sweep) and scripts/wireload_report.tcl (its report) share.
#
# ::design_paths, what the benches read: the schematics and SPICE levels, the benches, the model,
# the logic, the configuration and the scripts that netlist and head the decks. The sweep refuses a
# rerun of failed runs when any of it changed since the sweep's commit; the report says whether any
# of it changed between the two runs that it compares.
set ::design_paths {xschem spice benches model rtl signoff/deltatile.toml signoff/deltatile.limits.toml scripts/netlist.tcl scripts/header.tcl scripts/corners.tcl}

# Every combination of an `at` table (KEY -> list of values), as lists of KEY VALUE pairs, the keys
# in order: the points at which a row runs at each corner.
proc at_points {at} {
    set points [list {}]
    foreach key [lsort [dict keys $at]] {
        set next {}
        foreach point $points {
            foreach value [dict get $at $key] { lappend next [concat $point [list $key $value]] }
        }
        set points $next
    }
    return $points
}
