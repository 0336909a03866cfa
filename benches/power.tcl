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
# any failure, and when the window is not locked: lock_ppm_window beyond lock_ppm_max, or the
# logic's band, icode or hold at the core's pins not the preset's (no power figure is printed).
#
# Cost: 33 reference periods (137 ns from the start) of the whole deck at a largest step of a
# thirtieth of the VCO period, and the presets at the same step. Measured at channel 24, tt
# (`signoff sim signoff/deltatile.toml power --corner tt --at frac=24.0`, 2026-12-20 23:38 UTC, a
# copy of the working tree of commit bb155de with its uncommitted changes, schematic netlists,
# 545 transistors, the machine loaded by other runs, load about 11 on 8 cores): 698.9 s of one
# core in all (the run 494.8 s: 33506 time points, 5084 of them rejected, 133247 iterations; the
# lock probe 105.6 s; the ring decks and the rest the remainder), some 12 minutes of wall time;
# power_mw 0.6781. The whole signoff run W7 (36 periods at a fiftieth) gave 1420 s.

set root [pwd]
set bench_t0 [clock milliseconds]
foreach part {benches/lib/deck.tcl benches/lib/measure.tcl benches/lib/pump_window.tcl benches/lib/loopdeck.tcl benches/power/measure.tcl benches/power/deck.tcl} {
    if {![file isfile [file join $root $part]]} {
        puts "power: FAIL: no $part under $root: run in the project's root"
        exit 1
    }
    source [file join $root $part]
}

# Reference periods before the window (from the lock point: the preset's residual error settles),
# and in it (the specification: at least 32). One period of settling keeps the first comparison
# out of the window. From one run (`signoff sim signoff/deltatile.toml power --corner tt --at
# frac=24.0`, 2026-12-20 22:46 UTC, a copy of the working tree of commit bb155de with its
# uncommitted changes, 4 periods of settling, the decks' largest step a thirtieth of the VCO
# period, schematic netlists) the 32-period window read 0.67810, 0.67813, 0.67815, 0.67816 and 0.67817 mW
# when it started 0, 1, 2, 3 and 4 periods after the lock point: the start moves the row's mean by
# under 0.02 %, so the 4 periods of settling it had before cost time and gave nothing. The bench
# prints the same check for its own run (the window started 0 to `settle` periods after the lock
# point) and the running mean over its window.
set settle 1
set window 32
# The largest time step of the bench's decks (its presets and its run): the VCO period over this
# many steps, 5.56 ps at channel 24, in place of the loop deck's fiftieth (3.33 ps there). The row
# reads a mean current, not an edge's time: at tt the bench read 0.6782 mW at a thirtieth (the run
# above) where the whole signoff run W7 read 0.677 mW at a fiftieth
# (docs/failures/loop-largest-step.md). The step is under the 7.09 ps that the loop deck ran with
# at channel 16+1/8 at tt and ss without stopping.
set steps 30
# The bound on the window's mean frequency error (lock_ppm_window) of a locked loop. The 32-period
# window holds 768 VCO periods at 6.0 GHz, and a mean error of 1000 ppm over it is 0.77 of a VCO
# period (128 ps) gained or lost against the reference: a loop whose phase the PFD holds does not
# drift that far. A locked window read 142 ppm (W9, tt, band 6 and icode 4: the preset's residual
# error still settling one period after the lock point), 7 times below the bound; a window in
# another band read 346182 ppm (W11: band 4 and icode 0, the VCO at 3.85 to 3.96 GHz), 346 times
# above it (docs/failures/power-cosim-start-state.md). Beyond the bound, or with the logic's band,
# icode or hold at the core's pins not the preset's, the bench fails and prints no power figure:
# the row is the power of a loop locked at 6.0 GHz.
set lock_ppm_max 1000.0

proc fail {message} {
    puts "power: FAIL: $message"
    puts stderr "power: FAIL: $message"
    exit 1
}

if {[catch {
    set ctx [loopdeck::context -steps $steps]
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
    # The core's total current: what the window would read had it started 0 .. settle periods
    # after the lock point, and its running mean over the row's window.
    set itotal [power::sum_currents $times [lmap b $names {dict get $wave "i(vdd_$b)"}]]
    set shifted [power::shifted_windows $times $itotal $vdd $t0 $tref $window $settle]
    set running [power::running_mean $times $itotal $vdd $wa $tref $window]
    set vco [measure::crossings $times [dict get $wave osc] [expr {$vdd / 2.0}] rise]
    set ppm [measure::lock_ppm $vco $wa $wb [dict get $ctx ftarget]]
    set devices [loopdeck::devices $ctx power]
    set cpu [expr {[dict get $p cpu_s] + [dict get $run cpu_s]}]
    # The logic's static codes at the core's pins at the window's start, middle and end (with
    # rtl/loop_cosim.sv they stand on the rails at the preset's, and are not read).
    set codes [loopdeck::pin_codes $ctx $p $times $wave [list $wa [expr {($wa + $wb) / 2.0}] $wb]]
    set unlocked [power::lock_failure $ppm $lock_ppm_max $codes]
} said]} { fail $said }
if {$unlocked ne ""} {
    fail "the window is not that of the loop locked at the preset (band [dict get $p band], icode [dict get $p icode]): $unlocked; the power of that window was [format %.4f [expr {$total * 1e3}]] mW"
}

puts "# window: [format %.2f [expr {$wa * 1e9}]] to [format %.2f [expr {$wb * 1e9}]] ns, $window reference periods after $settle from the lock point"
puts "# the $window-period window started 0 to $settle periods after the lock point: [join [lmap w $shifted {format %.5f [expr {$w * 1e3}]}] {, }] mW"
puts "# running mean over the window, after 1 to $window periods: [join [lmap w $running {format %.5f [expr {$w * 1e3}]}] {, }] mW"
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
# the whole bench's processor time (its children's among it) and wall time, for CI's account
puts [deck::bench_cost $bench_t0]
exit 0
