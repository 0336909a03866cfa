#!/usr/bin/env tclsh
# noise_run: the noise estimate's measurements on their own, outside the model bench, at one
# corner: noise::measure_all (benches/model/noise.tcl) at the channel's ring point, its results in
# DIR/noise_measured.json for model/noise.py, and the processor time of each step.
#
# Usage (from the project's root, after make netlist and make spiceinit; make noise does this):
#   tclsh scripts/header.tcl tt > DIR/header.sp; cat build/xschem/*.spice > DIR/netlist.sp
#   tclsh benches/model/noise_run.tcl DIR/header.sp DIR/netlist.sp DIR [FRAC] [BAND VCTRL]
# FRAC is the channel N+F (16.015625: 4.00390625 GHz). BAND and VCTRL skip band search.
# Exits non-zero, saying why, when a run or a measurement fails.
set here [file dirname [file normalize [info script]]]
source [file join $here noise.tcl]
if {[llength $argv] ni {3 4 6}} {
    puts stderr "usage: tclsh benches/model/noise_run.tcl HEADER NETLIST DIR \[FRAC\] \[BAND VCTRL\]"
    exit 2
}
lassign $argv header netlist dir frac band vctrl
if {$frac eq ""} { set frac 16.015625 }
if {![string is double -strict $frac] || $frac < 12 || $frac >= 25} { puts stderr "noise_run: FRAC must be a channel 12 to 24.99..., not '$frac'"; exit 2 }
set t0 [clock milliseconds]
if {[catch {noise::measure_all $header $netlist [file normalize $dir] [expr {int(floor($frac))}] [expr {$frac * 250e6}] $band $vctrl} m]} {
    puts stderr "noise_run: FAIL: $m"
    puts "noise_run: FAIL: $m"
    exit 1
}
set pu [dict get $m pump]
set isf [dict get $m isf]
puts "# channel $frac: band [dict get $m band], icode [dict get $m icode], vctrl [dict get $m vctrl] V, ring [format %.6f [expr {[dict get $m f_ring] / 1e9}]] GHz, Kv [format %.3f [expr {[dict get $m kv_hz_per_v] / 1e9}]] GHz/V"
puts "# isf: [llength [dict get $isf h]] kicks of [format %.2g [dict get $isf dq]] C, f0 [format %.6f [expr {[dict get $isf f0] / 1e9}]] GHz, edge-fit residual [format %.1f [expr {[dict get $isf fit_rms] * 1e15}]] fs, [format %.1f [dict get $isf sim_ns]] ns"
set ds [dict get $pu delay_stages]
set is [lmap s $ds {expr {[dict get $s i] * 1e6}}]
puts "# pump: Iu [format %.3f [expr {[dict get $pu iu] * 1e6}]] uA, Iup [format %.2f [expr {[dict get $pu iup] * 1e6}]] uA, Tup [format %.1f [expr {[dict get $pu tup] * 1e12}]] ps, reset delay [llength $ds] stages [format %.1f [expr {[dict get $pu tch] * 1e12}]] ps (stage currents at mid-transition [format %.1f [tcl::mathfunc::min {*}$is]] to [format %.1f [tcl::mathfunc::max {*}$is]] uA)"
dict for {name c} [dict get $m costs] { puts [format "# %-10s cpu_s = %.1f" $name $c] }
puts [format "cpu_s = %.1f" [dict get $m cpu_s]]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
