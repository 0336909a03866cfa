# What the benches read: the schematics and SPICE levels, the benches, the model, the logic, the
# configuration and the scripts that netlist and head the decks. scripts/wireload.tcl refuses a
# rerun of failed runs when any of it changed since the sweep's commit; scripts/wireload_report.tcl
# says whether any of it changed between the two runs that it compares.
set ::design_paths {xschem spice benches model rtl signoff/deltatile.toml signoff/deltatile.limits.toml scripts/netlist.tcl scripts/header.tcl scripts/corners.tcl}
