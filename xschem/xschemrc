# xschem settings for the deltatile leaf cells. Loaded with --rcfile by scripts/netlist.tcl.
# The system library (lab_pin, ipin, opin, iopin) and the project's ASAP7 symbols are on the path.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]/symbols]
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/cells]
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices
# A leaf cell is netlisted as a .subckt whose ports are its ipin, opin and iopin labels, in the
# order in which they stand in the file.
set lvs_netlist 1
set netlist_type spice
