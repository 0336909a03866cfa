#!/usr/bin/env tclsh
# Power bench: the supply power of the analog blocks, the whole loop on transistors near lock at
# channel 24 (6.0 GHz), for the specification's row power (power_mw), at the typical corner.
#
# Run in the project's root as `tclsh benches/power.tcl`, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_FRAC (24.0, from the row) set: `signoff sim signoff/deltatile.toml power
# --corner tt --at frac=24.0 --out DIR`.
#
# The loop deck is benches/lib/loopdeck.tcl's, as the loop bench runs it: the presets at this
# corner and channel (pump window, band search, control voltage, bias operating point, the first
# retimed edge and the lock point), the logic co-simulated from its SystemVerilog, every output
# of it reaching the core through a drvi inverter. Here the deck has split supplies: each block of
# the core on its own source vdd_BLOCK (refbuf, vco, outbuf, mmd, retime, pfddac, lpf, bias), all
# at the corner's vdd, and the logic's drivers on vdd_logic. The run starts at the lock point (no
# phase error), runs `settle` reference periods, then the `window` periods over which every
# source's current is averaged (benches/power/measure.tcl: trapezoidal mean over the samples).
#
# Prints, as `name = number`: power_mw (the sum over the core's blocks, the specification's
# figure: the analog blocks' supplies), power_BLOCK_mw for each block, power_logic_drivers_mw (the
# drivers of the logic's outputs, apart: they stand for the logic's output stage, not an analog
# block), lock_ppm_window (the mean frequency error of the VCO over the window against 6.0 GHz:
# that the loop ran near lock), band, icode, vctrl0, devices, sim_ns, window_ns, and cpu_s (the
# processor time of every ngspice run of the bench, presets included). Exits 1, saying why, on
# any failure.
#
# Cost: the whole deck costs about 2.5 s of one core a nanosecond at tt; 36 reference periods
# (about 149 ns from the start) and the presets. Measured at channel 24, tt (2026-12-19, 11:51 to
# 12:05 UTC, commit 7e87712, 527 transistors): 776 s of one core in all (90 s of it the lock
# probe), 14.2 minutes of wall time.

set root [pwd]
foreach part {benches/lib/deck.tcl benches/lib/measure.tcl benches/lib/pump_window.tcl benches/lib/loopdeck.tcl benches/power/measure.tcl benches/power/deck.tcl} {
    if {![file isfile [file join $root $part]]} {
        puts "power: FAIL: no $part under $root: run in the project's root"
        exit 1
    }
    source [file join $root $part]
}

# Reference periods before the window (from the lock point: the preset's residual error settles),
# and in it (the specification: at least 32).
set settle 4
set window 32

proc fail {message} {
    puts "power: FAIL: $message"
    puts stderr "power: FAIL: $message"
    exit 1
}

if {[catch {
    set ctx [loopdeck::context]
    if {abs([dict get $ctx frac] - 24.0) > 1e-9} { puts "# note: channel [dict get $ctx frac], not 24.0" }
    set tref [dict get $ctx tref]
    set vdd [dict get $ctx vdd]
    set p [loopdeck::preset $ctx]
    puts "# preset: band [dict get $p band], icode [dict get $p icode], vctrl0 [format %.5f [dict get $p vctrl0]] V ([format %+.1f [dict get $p preset_ppm]] ppm)"
    loopdeck::compile $ctx $p
    set t0 [loopdeck::lock_time $p 0.0]
    set wa [expr {$t0 + $settle * $tref}]
    set wb [expr {$wa + $window * $tref}]
    set tstop [expr {$wb + 0.1e-9}]
    set names [lrange [loopdeck::blocks] 0 end-1]
    set saves [lmap b $names {string cat "i(vdd_" $b ")"}]
    lappend saves i(vdd_logic)
    set text [loopdeck::deck $ctx $p power $tstop -tref0 $t0 -supplies split -save $saves]
    # With split supplies the deck still holds the shared source `vdd vdd 0 {vdd}`, on a node that
    # no other element uses, and KLU stops the run at its first step ('doAnalyses: out of memory';
    # the same deck without that source, or with the sparse solver, runs: docs/failures/
    # power-split-vdd-klu.md). The bench drops that source and its initial condition, and checks
    # first that nothing else names the node.
    set text [power::drop_idle_vdd $text]
    set run [loopdeck::run $ctx power $text]
    set wave [dict get $run wave]
    set times [dict get $wave time]
    set total 0.0
    set shares {}
    foreach b $names {
        set key "i(vdd_$b)"
        if {![dict exists $wave $key]} { error "the run wrote no $key" }
        set w [power::supply_w $times [dict get $wave $key] $vdd $wa $wb]
        dict set shares $b $w
        set total [expr {$total + $w}]
    }
    if {![dict exists $wave i(vdd_logic)]} { error "the run wrote no i(vdd_logic)" }
    set wlogic [power::supply_w $times [dict get $wave i(vdd_logic)] $vdd $wa $wb]
    set vco [measure::crossings $times [dict get $wave osc] [expr {$vdd / 2.0}] rise]
    set ppm [measure::lock_ppm $vco $wa $wb [dict get $ctx ftarget]]
    set devices [loopdeck::devices $ctx power]
    set cpu [expr {[dict get $p cpu_s] + [dict get $run cpu_s]}]
} said]} { fail $said }

puts "# window: [format %.2f [expr {$wa * 1e9}]] to [format %.2f [expr {$wb * 1e9}]] ns, $window reference periods after $settle from the lock point"
puts [format "power_mw = %.4f" [expr {$total * 1e3}]]
foreach b $names { puts [format "power_%s_mw = %.5g" $b [expr {[dict get $shares $b] * 1e3}]] }
puts [format "power_logic_drivers_mw = %.5g" [expr {$wlogic * 1e3}]]
puts [format "lock_ppm_window = %.2f" $ppm]
puts [format "band = %d" [dict get $p band]]
puts [format "icode = %d" [dict get $p icode]]
puts [format "vctrl0 = %.5f" [dict get $p vctrl0]]
puts [format "devices = %d" $devices]
puts [format "sim_ns = %.2f" [expr {$tstop * 1e9}]]
puts [format "window_ns = %.2f" [expr {($wb - $wa) * 1e9}]]
puts [format "cpu_s = %.1f" $cpu]
exit 0
