#!/usr/bin/env tclsh
# The loop bench: the whole deltatile loop on transistors, the logic co-simulated from its
# SystemVerilog, near lock at one channel and one corner. The presets and the deck are those of
# benches/lib/loopdeck.tcl (its header says what each does).
#
# What it does, in order (every step fails the bench when a simulation or a measurement fails):
#  1. Reads the run's environment ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_FRAC).
#  2. Presets the loop at this corner (loopdeck::preset): the pump's window, band search and the
#     control voltage on the ring with its real loads, icode from the per-band table for the band,
#     the bias's operating point, the first retimed divider edge, and the lock point measured at
#     this corner (the charge per comparison against t_ref - t_phi0 and k, with the pump held).
#  3. Runs the loop from the preset with the reference PHASE0 late against that lock point, for
#     SETTLE + WINDOW reference periods.
#  4. Measures over the last 64 reference periods: lock_ppm (the absolute mean frequency error of
#     the VCO from its first to its last rising edge in that window, against (N+F) x 250 MHz),
#     ref_spur_dbc (the 250 MHz sideband from the phase of those edges) and frac_sideband_dbc (the
#     sideband at F x 250 MHz, 31.25 MHz at channel 16+1/8); prints phase0_ps (the phase error at
#     the first comparison against the mean over the window), devices, sim_ns and cpu_s. A run
#     whose first error is under 50 ps prints no lock_ppm: the specification asks the lock from at
#     least 50 ps. Writes loop_cycles.csv (one row a reference period) for the lock-transient plot.
#  5. The model's prediction of that sideband (frac_sideband_model_dbc): the phase-domain model
#     (model/pll.py, through benches/lib/frac_model.py) fitted to this run alone. The pump's
#     current is sensed in the loop's own transient (a 0 V source between the pump and the
#     filter, loopdeck::deck -pump sense), and its charge law (loopdeck::charge_law: the sixteen
#     units' current, the lock point, the DAC's gain and bend) is read from the comparisons from
#     the ninth on (the pump's current climbs over the first seven from the bias's operating
#     point, docs/failures/loop-ff-frac-sideband.md); the band's curve from the preset's ring
#     decks and one more, 40 mV from the lock voltage (loopdeck::band_curve); the filter from the
#     lpf cell at this corner (loopdeck::lpf_values). The model runs at the channel, the gain word
#     at unity and the logic's split sequence (checked against the window's). model_fit_cpu_s is
#     the processor time that the prediction adds (the ring deck, the fit, the model).
#
# Where the loop run's time goes (measured; docs/failures/loop-run-cost.md has the figures): the
# transient's processor time is its number of time points times the cost of one, and one time
# point costs the evaluation of every transistor (about 20 us each, BSIM-CMG through OSDI) for
# each Newton iteration. The largest step (a fiftieth of the VCO period, 4.96 ps) sets most of the
# time points; the ring's, divider's and retimer's edges the rest.
#
# Figures are printed as `name = number`; lines that begin with '#' say what was run.

set root [pwd]
set bench_t0 [clock milliseconds]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib pump_window.tcl]
source [file join $root benches lib loopdeck.tcl]

# Run length, in reference periods: the settling of the phase error and of the preset's residual
# frequency error, then the 64-period window of the figures. 160 settling periods (640 ns) with the
# filter's C1 at 300 pF (R1 1 kohm, its zero at 300 ns, 432 ns at ss) and C1's node started at
# vctrl0. The window's mean frequency error falls with the settling (from the runs' per-period
# phase, loop_cycles.csv, development runs of 2026-12-24 05:46 to 07:29 UTC on commit 7e8266a,
# transistors, first errors of 42.3, 35.3 and 55.3 ps): after 40 periods 40.9, 45.6 and 10.2 ppm at
# tt, ss and ff, after 120 11.4, 18.7 and 5.1, after 160 5.6, 12.6 and 5.1. The phase-domain
# model of the same starts (the phase error and the preset's frequency error) gives 1.4, 1.2 and
# 0.7 ppm after 160; what the rest is, a start of the deck's own that the model lacks (a node
# started off its lock value) or a loop slower on transistors than in the model, was not told
# apart (with C1 at 800 pF: 18.7, 17.6 and 0.4 ppm after 40; pending loop_phase0_table). It decays
# along the filter's zero, hence the length (docs/failures/settle-hop-band-ends.md,
# docs/failures/loop-filter-start-c1.md, docs/failures/loop-run-cost.md).
set settle_periods 160
set window_periods 64
# The reference's first counted edge, and every edge until the loop acts, comes this much after
# its lock point (the lock probe's): the specification asks for at least 50 ps, and phase0_ps,
# printed, is the error measured in the run itself against the window's mean, which stands off the
# probe's lock point by a different amount at each corner. Asked 43, 43 and 59 ps, the runs above
# gave 42.3, 35.3 and 55.3 ps at tt, ss and ff (phase0_lock_ps 46.5, 43.2 and 63.2): tt asks 55 ps
# and ss 62, some 54 ps each by those runs, and ff keeps 59. phase0_lock_ps is the same first
# error against the probe's lock point; a run whose first error is under 50 ps prints no lock_ppm.
set phase0_by_corner {tt 55e-12 ss 62e-12 ff 59e-12}
set corner0 [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "tt"}]
set phase0 [expr {[dict exists $phase0_by_corner $corner0] ? [dict get $phase0_by_corner $corner0] : 43e-12}]

set ctx [loopdeck::context]
set dir [dict get $ctx dir]
set vdd [dict get $ctx vdd]
set tref [dict get $ctx tref]
set fref [dict get $ctx fref]
set ftarget [dict get $ctx ftarget]
puts "# channel [dict get $ctx ratio] (N = [dict get $ctx nint], F = [dict get $ctx fword] / 65536), target [format %.6f [expr {$ftarget / 1e9}]] GHz, vdd $vdd V"

set p [loopdeck::preset $ctx]
deck::spit [file join $dir preset.dict] $p
# The processor time of this process (the fit's Tcl and Python), from /proc: utime + stime.
proc self_cpu {} {
    set f [split [string range [deck::slurp /proc/[pid]/stat] [expr {[string last ")" [deck::slurp /proc/[pid]/stat]] + 2}] end]]
    return [expr {([lindex $f 11] + [lindex $f 12]) / 100.0}]
}
puts "# pump window [format %.4f [dict get $p vc_lo]] to [format %.4f [dict get $p vc_hi]] V"
dict for {b f} [dict get $p fmid] { puts "# band $b at mid-window: [format %.4f [expr {$f / 1e9}]] GHz" }
puts "# preset: band [dict get $p band], icode [dict get $p icode], vctrl [format %.5f [dict get $p vctrl0]] V gives [format %.6f [expr {[dict get $p fpreset] / 1e9}]] GHz ([format %+.1f [dict get $p preset_ppm]] ppm)"
puts "# first retimed divider edge at [format %.4f [expr {[dict get $p t_first] * 1e9}]] ns; start-up edges of phi0 [dict get $p glitch0], of phi1 [dict get $p glitch1]"
foreach row [dict get $p lock_rows] {
    lassign $row tr dt k q
    puts "# lock probe: t_ref - t_phi0 [format %.1f [expr {$dt * 1e12}]] ps, k $k, charge [format %+.2f $q] fC"
}
puts "# lock point: [format %.1f [expr {[dict get $p lock_offset] * 1e12}]] ps for k = 0, step per unit of k [dict get $p dac_gain] of Tv/16 (fit residual [format %.2f [dict get $p q_fit]] fC rms)"
puts "# the comparisons' mean dip of the filter in lock [format %.3f [dict get $p dip_mv]] mV: the filter starts at [format %.5f [dict get $p vctrl_lock]] V"
puts "# presets took [format %.1f [dict get $p cpu_s]] s of one core"

# ----------------------------------------------------------------------------- the run
# The reference: PHASE0 late at the first comparison and at every later one until the loop acts
# (loopdeck::ref_edges: its first period is F VCO periods short, for the first divider cycle
# after reset), then periodic.
set periods [expr {$settle_periods + $window_periods}]
set edges [loopdeck::ref_edges $ctx $p $phase0 [expr {$periods + 1}]]
set tref0 [loopdeck::lock_time $p $phase0]
set tstop [expr {[lindex $edges end] + 0.5 * $tref}]
set run [loopdeck::run $ctx loop [loopdeck::deck $ctx $p loop $tstop -ref_edges $edges -pump sense -save {i(vpump)}]]
set cpu [dict get $run cpu_s]
set wave [dict get $run wave]
set times [dict get $wave time]
set stats [dict get $run stats]
puts "# loop transient: [join [lmap {k v} $stats {string cat $k " " $v}] {, }]"

set half [expr {$vdd / 2.0}]
set vco_edges [measure::crossings $times [dict get $wave osc] $half rise]
set ref_edges [measure::crossings $times [dict get $wave refp] $half rise]
set phi_edges [measure::crossings $times [dict get $wave ph0] $half rise]
set w_stop [lindex $ref_edges end]
set w_start [expr {$w_stop - $window_periods * $tref}]
if {$w_start < $tref0} { error "the run is shorter than its 64-period window" }

set lock [measure::lock_ppm $vco_edges $w_start $w_stop $ftarget]
set spur [measure::sideband_dbc $vco_edges $ftarget $fref $w_start $w_stop]
set fspur [measure::frac_sideband_dbc $vco_edges $ftarget [dict get $ctx frac] $fref $w_start $w_stop]

# The phase error at each comparison: t_ref - t_phi0 less the residue's share eps*Tv, where eps is
# the split k/16 that the PFD/DAC held at that comparison.
set tv [expr {1.0 / $ftarget}]
set cycles {}
set errors {}
# The comparisons from the first counted one (tref0) on; an early edge that cleared the PFD is not one.
set counted {}
foreach t $ref_edges { if {$t >= $tref0 - 0.1e-9} { lappend counted $t } }
foreach pair [measure::pfd_phase $counted $phi_edges] {
    lassign $pair tr interval
    set k [expr {round([deck::sample_at $times [dict get $wave ksum] $tr])}]
    set r [expr {round([deck::sample_at $times [dict get $wave rsum] [expr {$tr - 0.1e-9}]])}]
    set vc [deck::sample_at $times [dict get $wave vctrl] $tr]
    set e [expr {$interval - $k / 16.0 * $tv}]
    lappend cycles [list $tr $vc $e $k $r]
    lappend errors $e
}
set tail {}
foreach c $cycles { if {[lindex $c 0] >= $w_start} { lappend tail [lindex $c 2] } }
if {[llength $tail] < 8} { error "fewer than 8 comparisons in the window" }
set e_lock [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
set phase0_ps [expr {([lindex $errors 0] - $e_lock) * 1e12}]
puts "# phase error against the window's mean: [format %.2f $phase0_ps] ps at the first comparison, [format %.2f [expr {([lindex $errors 1] - $e_lock) * 1e12}]] ps at the second"

# The split and the ratio over the window: ratio toggles N / N+1 with mean N+F, and k moves.
set rs {}; set ks {}; set moves 0; set last ""
foreach c $cycles {
    if {[lindex $c 0] < $w_start} { continue }
    lappend rs [lindex $c 4]; lappend ks [lindex $c 3]
    if {$last ne "" && [lindex $c 3] != $last} { incr moves }
    set last [lindex $c 3]
}
set ratio_mean [expr {double([tcl::mathop::+ {*}$rs]) / [llength $rs]}]

set handle [open [file join $dir loop_cycles.csv] w]
puts $handle "t_ns,vctrl,phase_ps,k,ratio"
foreach c $cycles {
    lassign $c tr vc e k r
    puts $handle [format "%.4f,%.5f,%.3f,%d,%d" [expr {$tr * 1e9}] $vc [expr {($e - $e_lock) * 1e12}] $k $r]
}
close $handle

# ----------------------------------------------------------------------------- the model
# The model's prediction of frac_sideband_dbc from this run's own measurements (step 5 above).
set cpu_fit0 [self_cpu]
set band [dict get $p band]
set v0 [dict get $p vctrl0]
# Two points of the band's curve of its own, 40 mV either side of vctrl0 (or both above or both
# below it where the window ends): the preset's own points may lie within 10 mV of each other (W9
# at tt: the point 40 mV above vctrl0 fell within 10 mV of the preset's mid-window point, and the
# curve was one point short of the three it needs). The runs' length is set from 0.8 of the
# target's frequency, below the band's frequency at the lower point (the gain is about 10 GHz/V).
set lo_ok [expr {$v0 - 0.04 >= [dict get $p vc_lo]}]
set hi_ok [expr {$v0 + 0.04 <= [dict get $p vc_hi]}]
if {$lo_ok && $hi_ok} {
    set vxs [list [expr {$v0 + 0.04}] [expr {$v0 - 0.04}]]
} elseif {$hi_ok} {
    set vxs [list [expr {$v0 + 0.04}] [expr {$v0 + 0.02}]]
} else {
    set vxs [list [expr {$v0 - 0.04}] [expr {$v0 - 0.02}]]
}
set own {}
set ring_cpu 0.0
foreach vx $vxs {
    loopdeck::ring_frequency $ctx $band $vx 36 [expr {0.8 * $ftarget}]
    lappend own [lrange [lindex $::loopdeck::ring_points end] 1 2]
    set ring_cpu [expr {$ring_cpu + $::loopdeck::cpu(ring_b${band}_[format %.4f $vx])}]
}
set vx [join [lmap v $vxs {format %.4f $v}] " and "]
lassign [loopdeck::band_curve [concat [dict get $p ring_points] $own] $v0] curve_v curve_f
# the comparisons from the ninth counted on, each whole inside the run
set comps {}
set n 0
set tend [lindex $times end]
set phi1_edges [measure::crossings $times [dict get $wave ph1] $half rise]
foreach c $cycles {
    set tr [lindex $c 0]
    if {$n >= 8 && $tr + $tref / 2.0 <= $tend} {
        set tp0 [expr {$tr - ([lindex $c 2] + [lindex $c 3] / 16.0 * $tv)}]
        set tp1 ""
        foreach t $phi1_edges { if {$t > $tp0} { set tp1 $t; break } }
        if {$tp1 eq ""} { error "no phi1 edge after the phi0 edge at $tp0 s" }
        lappend comps [list $tr $tp0 $tp1 [lindex $c 3]]
    }
    incr n
}
set law [loopdeck::charge_law $times [dict get $wave i(vpump)] $comps $tv $tref]
set lpf [loopdeck::lpf_values [dict get $ctx netlist] [dict get $ctx header]]
set splits {}
foreach c $cycles { if {[lindex $c 0] >= $w_start} { lappend splits [lindex $c 3] } }
set splits [lrange $splits end-[expr {$window_periods - 1}] end]
proc jnum {x} { return [format %.10g $x] }
proc jlist {xs} { return "\[[join [lmap x $xs {jnum $x}] {, }]\]" }
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
set j "\{\"corner\": \"$corner\", \"source\": \"loop bench: its own preset ring decks, the pump's current in its own transient, the lpf cell\",\n"
append j " \"frac\": [jnum [dict get $ctx ratio]], \"band\": $band, \"icode\": [dict get $p icode], \"vc_lo\": [jnum [dict get $p vc_lo]], \"vc_hi\": [jnum [dict get $p vc_hi]],\n"
append j " \"curve_v\": [jlist $curve_v], \"curve_f\": [jlist $curve_f],\n"
append j " \"i16_a\": [jnum [dict get $law i16]], \"iup_a\": [jnum [dict get $law iup]], \"tup_s\": [jnum [dict get $law tup]], \"lock_s\": [jnum [dict get $law lock_s]],\n"
append j " \"dac_gain\": [jnum [dict get $law dac_gain]], \"bend_k\": \[[join [dict get $law bend_k] {, }]\], \"bend_units\": [jlist [dict get $law bend_units]],\n"
foreach key {r1_ohm c1_f c2_f r2_ohm c3_f} { append j " \"$key\": [jnum [dict get $lpf $key]]," }
append j "\n \"splits\": \[[join $splits {, }]\]\}\n"
deck::spit [file join $dir frac_model_fit.json] $j
if {[catch {exec python3 [file join $root benches lib frac_model.py] [file join $dir frac_model_fit.json] --periods $window_periods 2>@1} model_out]} {
    error "benches/lib/frac_model.py failed: $model_out"
}
if {![regexp -line {^frac_sideband_model_dbc = (\S+)$} $model_out -> fmodel] || ![regexp -line {^model_cpu_s = (\S+)$} $model_out -> model_cpu]} {
    error "benches/lib/frac_model.py printed no frac_sideband_model_dbc: $model_out"
}
set fit_cpu [expr {$ring_cpu + ([self_cpu] - $cpu_fit0) + $model_cpu}]
puts "# model fit from this run: [llength $comps] comparisons, 16 Iu [format %.3f [expr {[dict get $law i16] * 1e6}]] uA before the reference edge (a free fit in the interval and k gives [format %.3f [expr {[dict get $law i_fit] * 1e6}]] uA), lock point [format %.2f [expr {[dict get $law lock_s] * 1e12}]] ps, DAC gain [format %.4f [dict get $law dac_gain]], bend [lmap k [dict get $law bend_k] b [dict get $law bend_units] {format %d:%+.3f $k $b}] Iu Tv, [format %.3f [dict get $law rms_fc]] fC rms left; up [format %.3f [expr {[dict get $law iup] * 1e6}]] uA for [format %.1f [expr {[dict get $law tup] * 1e12}]] ps"
puts "# model fit: the band's curve at [lmap v $curve_v f $curve_f {format {%.4f V %.6f GHz} $v [expr {$f / 1e9}]}] (the points at $vx V run for it, [format %.1f $ring_cpu] s)"
foreach line [split $model_out \n] { if {[string index $line 0] eq "#"} { puts $line } }
foreach o [dict get $law outliers] {
    puts "# model fit: the comparison at [format %.3f [expr {[lindex $o 0] * 1e9}]] ns departs from the charge's line in k by [format %+.2f [expr {[lindex $o 1] * 1e15}]] fC: left out of the fit (a lost reset race leaves q0 set, docs/failures/loop-ff-frac-sideband.md)"
}

set devices [loopdeck::devices $ctx loop]
puts "# band [dict get $p band], icode [dict get $p icode], preset vctrl [format %.4f [dict get $p vctrl0]] V; window [format %.1f [expr {$w_start * 1e9}]] to [format %.1f [expr {$w_stop * 1e9}]] ns"
puts "# over the window: ratio mean [format %.5f $ratio_mean], the split changed in $moves of [expr {[llength $ks] - 1}] periods"
if {$phase0_ps >= 50} {
    puts "lock_ppm = [format %.6g $lock]"
} else {
    puts "# lock_ppm not printed: the first comparison's phase error, [format %.2f $phase0_ps] ps, is under the 50 ps the specification asks (the window's figure was [format %.4g $lock] ppm)"
}
puts "ref_spur_dbc = [format %.4f $spur]"
puts "frac_sideband_dbc = [format %.4f $fspur]"
puts "frac_sideband_model_dbc = [format %.4f $fmodel]"
puts "loop_dac_gain = [format %.5f [dict get $law dac_gain]]"
puts "loop_lock_ps = [format %.2f [expr {[dict get $law lock_s] * 1e12}]]"
puts "charge_outliers = [llength [dict get $law outliers]]"
puts "phase0_ps = [format %.2f $phase0_ps]"
# The same first error against the lock probe's lock point (k = 0 at the first comparison): the
# window's mean departs from it by what the slow tail has left at the window.
puts "phase0_lock_ps = [format %.2f [expr {([lindex $errors 0] - [dict get $p lock_offset]) * 1e12}]]"
puts "lock_offset_ps = [format %.2f [expr {[dict get $p lock_offset] * 1e12}]]"
if {[dict get $p dac_gain] ne ""} { puts "probe_dac_gain = [format %.5f [dict get $p dac_gain]]" }
puts "ratio_mean = [format %.6f $ratio_mean]"
puts "k_moves = $moves"
puts "band = [dict get $p band]"
puts "icode = [dict get $p icode]"
puts "vctrl0 = [format %.5f [dict get $p vctrl0]]"
if {[loopdeck::cosim_kind $ctx] eq "ctrl"} {
    # The logic's flags as it held them at the end, and its static codes at the core's pins: the
    # band and icode must be the preset's, and hold 0, through the whole window.
    set tend [lindex $times end]
    set off [loopdeck::code_departures [loopdeck::pin_codes $ctx $p $times $wave [list $w_start [expr {($w_start + $w_stop) / 2}] $tend]]]
    if {[llength $off]} { error [join $off "; "] }
    puts "locked = [expr {round([deck::sample_at $times [dict get $wave locked] $tend])}]"
    puts "cal_failed = [expr {round([deck::sample_at $times [dict get $wave cal_failed] $tend])}]"
}
puts "devices = $devices"
puts "sim_ns = [format %.2f [expr {$tstop * 1e9}]]"
puts "preset_cpu_s = [format %.1f [dict get $p cpu_s]]"
puts "model_fit_cpu_s = [format %.1f $fit_cpu]"
puts "cpu_s = [format %.1f $cpu]"
# the whole bench's processor time (its children's among it) and wall time, for CI's account
puts [deck::bench_cost $bench_t0]
