#!/usr/bin/env tclsh
# The model bench (benches `model` and `step`): the blocks measured at this corner, in this run,
# through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the phase-domain model (model/pll.py) fitted to
# them; its figures; and, as `step`, the whole transistor loop's response to a reference phase
# step against the model's.
#
# Usage (signoff runs it in the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
# and SIGNOFF_CORNER set, SIGNOFF_FRAC for `step`):
#     tclsh benches/model.tcl model        the block measurements and the model's figures
#     tclsh benches/model.tcl step         the same, then the transistor step and model_err_pct
#
# The measurements, in order (each fails the bench when a simulation or a measurement fails; no
# run is repeated with other steps or tolerances):
#  1. The pump's control window (benches/lib/pump_window.tcl at icode 7, as the ring bench and
#     band search see it): vc_lo, vc_hi, mid-window, and the up source against sixteen units.
#  2. The unit current at mid-window for every icode 0..15, and the up source at each (one deck:
#     the bias, sixteen dac_unit and the up_src as the window bench biases them, an operating
#     point per code; benches/model/charge.tcl pump_codes: gmin stepping without the first Newton
#     step, then source stepping with the die deck's options, then ngspice's own sequence, each
#     on the codes left).
#  2a. `model`: the bias cell's start-up alone (benches/model/bias_start.tcl): a 1 us and a 100 us
#     supply ramp from 0 V and a dip to 0.3 V and back, each ending at the operating point's
#     reference current (within 1 %) with no standing start-up current (N7 under 1 nA), or the
#     bench fails naming the case; start_* figures, 44.8 s of processor time at tt (signoff sim
#     ... model --corner tt, 2026-12-22 11:40 UTC, the machine shared).
#  3. The ring with its real loads (the ring bench's circuit, benches/ring/deck.tcl: outbuf into
#     25 fF, the divider and the retimer on osc): every band's frequency at mid-window (what band
#     search compares), then the curve over the window (5 points) of each band that some channel
#     of the rows picks and, at a corner's own point, of each band whose reach may hold a 5 % hop
#     within 3.0 to 6.0 GHz (proc hop_bands), those curves side by side (one ngspice each, at
#     once); `step` measures only the band of its loop's preset (and channel 16+1/64's, beside it).
#  4. The charge per comparison against k (benches/model/charge.tcl): the unit current as the
#     transient sees it, the lock point at k = 0, the DAC's gain and bend, the switches' fixed
#     charge, the cancellation's shape in time, the up pulse width; at the icode that the table
#     gives channel 16+1/8's band, cp held at mid-window. (bb's decision point comes from 5b.)
#  5. The unit-element spread (benches/model/mismatch.tcl): 30 fixed seeds, every transistor
#     instance of the bias, the sixteen units and the up source with its own delvtrand from a
#     15 mV sigma normal law; the units' currents of each seed relative to their mean go to the
#     model's fractional spur (bench model, at the charge deck's icode); in `step` the same
#     deck at channel 16+1/64's icode gives the die table its currents and bias operating points.
#  5a. `model`: each seed's icode law (benches/model/mismatch.tcl mismatch::law): the same 30 dies,
#     each seed's mean unit current at every icode 0..15 (the biases stepped through the codes in
#     one transient, then each seed's units at its vbn of every code in one DC sweep); printed as
#     a '#' line (the least and the largest step over the seeds and codes, in the seed's own mean
#     step (I15 - I0) / 15, with their seed and codes, and the steps that fall) and put in the
#     parameters' notes ("icode_law"), no figure. At the unit spread's icode it must be that
#     deck's seeds' mean unit current within 1 % (the same dies), or the bench fails.
#  5b. `model`: the nominal die alone (benches/model/die.tcl, seed 0: no offsets, a wide
#     bisection read to 10 ps): its decision point less its lock point is the parameters'
#     bb_offset_s (nominal_die_cpu_s its processor time). `step`: the die table (below).
#  The die table (bench step; benches/model/die.tcl): the nominal die and the same 30 seeds, every
#     transistor of the bias, the sixteen units, the up source and the pfd drawn (the pump's
#     draws are the unit spread's, so its currents are each die's), one deck a die: its lock
#     point at k = 0, up pulse and bb's decision point (a bisection on t_ref - t_phi0 within the
#     transient, read to 10 ps); with each seed's units and up source from 5, they go to the
#     parameters under "die" (the DAC gain the nominal's), and die_table.csv. A die whose lock
#     point lies outside the comparisons that drew its line runs lock decks of its own, two
#     comparisons about the line's estimate, until they reach it (die::relock, over 20 to
#     1800 ps of t_ref - t_phi0, the range a die deck reaches). A die whose PFD leaves a flop set,
#     whose decision point the bisection cannot reach, or whose lock point lies beyond that range
#     or is not reached, is a failed die, named with its cause (a '#' line, die_failed_seeds,
#     the parameters' notes "die_failed" and "die_seeds", and its own line of die_table.csv);
#     model/figures.py --die-only counts it: frac_spur_die_dbc (the worst over all 30 dies after
#     each one's own trim) is left unmeasured when any die failed, and die_yield (the dies that
#     meet -35 dBc after their own trim) does not count it. bb_offset_min_ps and bb_offset_max_ps
#     are printed only when every seed gave one. MODEL_DIE_JOBS (3 unless set) runs that many
#     die decks at once; model/figures.py runs the trim's cold starts of the seeds (or dies) in
#     lockstep, in MODEL_FIG_JOBS blocks of one process each (1 unless set; model_cpu_s counts
#     them).
#  6. The filter: R1, C1, C2, R2 and C3 of the lpf cell in $SIGNOFF_NETLIST, times this corner's
#     rfac and cfac from $SIGNOFF_HEADER; and R1 with the fast-lock switch on (and off, a check),
#     from the cell's impedance at cp at mid-window (benches/model/fastlock.tcl).
#  7. The loop's sampling: the reference rate, 250 MHz (the model compares once a period).
#  8. At the typical corner, the noise estimate's measurements (benches/model/noise.tcl,
#     noise::measure_all at 4.00390625 GHz, through benches/model/noise_run.tcl in a process of
#     its own started with the bench, beside steps 1 to 7: they share no deck), which
#     model/figures.py integrates through this model's transfers into jitter_ps.
# They are written to $SIGNOFF_DIR/model_params.json (model/pll.py Params), and model/figures.py
# prints the rows' figures from them.
#
# `step` measures what its comparison and the die table need, in the same run and at the same
# corner: 1 and 2 as above; the loop deck's preset (loopdeck::preset: band, vctrl0, icode, the
# bias's operating point, the lock point); in 3 the preset's band over the window, and channel
# 16+1/64's band (the nearest at mid-window among those the preset measured) when it is another;
# in 4 the charge at k = 0, 8 and 16 (no bb sweep); the unit spread (5) and the die table (5b) at
# channel 16+1/64's icode, with model/figures.py --die-only (frac_spur_die_dbc, die_yield); no
# noise (8); and the filter (6). loopdeck::phase_step (benches/lib/loopdeck.tcl) then runs the
# corner's whole transistor loop at the channel twice, side by side (loopdeck::phase_steps), with
# model/figures.py --die-only running beside them, alike up to the step: from its lock point
# (no phase error at any comparison, the filter at its voltages in lock), 4 reference periods,
# then every later reference edge 20 ps late (or not) for 24 periods (96 ns; the model's
# response comes within 1.5 ps of the 20 ps by the 22nd). The transistors' response is the
# difference of the two output phases, once a reference period: what is left of the deck's start
# (a preset some 17 ps from the loop's own lock point at ss, a filter start 150 to 200 ppm off)
# cancels. model/stepcmp.py compares it with the same difference of two model runs at the same
# band and icode, aligned to the transistors' splits and taking the base at the same two edges
# before the step: model_err_pct (the largest difference as a share of the step), and writes
# step_compare.csv for the plot (scripts/plot_step.py). start_drift_ps is the run without the
# step's move over the last period before the step (docs/failures/model-step-start-drift.md).
#
# `model` at a crossing of the supply's and the temperature's ends (the `at` of the project's
# rows bw_low_range, bw_high_range and peaking_range, in
# signoff/deltatile.toml) measures 1, 2, 3 and 6 as above and prints the bandwidth rows' figures
# alone (model/figures.py --bandwidth-only), the unit current of each code the DC deck's of step 2
# unscaled; 2a, 4, 5, 5a, 5b and 8 stand at the corners' own points, where the rows that read them
# stand. Its parameters hold no unit spread, no decision point and no charge deck's figures
# (bb_offset_s, lock_s, tup_s, dac_gain, bend_k and bend_units null), and name the point (notes
# vdd and temp).
#
# Prints `name = number` lines; '#' lines say what was run. cpu_s is the processor time of every
# ngspice run and of the model's Python with the processes it starts (die_cpu_s the die table's
# share, in `step`); for `step`, step_tran_cpu_s is the two transients'.

set root [pwd]
foreach f {benches/lib/deck.tcl benches/lib/measure.tcl benches/lib/pump_window.tcl benches/model/charge.tcl benches/model/mismatch.tcl benches/model/die.tcl benches/model/fastlock.tcl benches/model/bias_start.tcl} {
    if {![file isfile [file join $root $f]]} { puts "model: FAIL: no $f under $root: run in the project's root"; exit 1 }
    source [file join $root $f]
}

proc fail {message} {
    puts "model: FAIL: $message"
    puts stderr "model: FAIL: $message"
    # the side runs still under way (the noise estimate's, the die table's figures) end with it
    deck::side_end
    exit 1
}

# The step's transient: reference periods from the lock point to the step, and after it.
set step_settle 4
set step_periods 24

set mode [lindex $argv 0]
if {$mode ni {model step} || [llength $argv] != 1} { fail "usage: tclsh benches/model.tcl model|step" }
set t_wall [clock milliseconds]
set cpu 0.0

# This bench (model or step, and every process it starts) runs at niceness 5: its many decks are
# independent of one another and of the other benches' runs, while the loop bench's one transient
# of the whole loop, the longest single run of a whole signoff run, sets when the run ends; on a
# full machine the loop then keeps its core and this bench takes what is left (a whole .ci/run of
# 2026-12-22 from 02:07 UTC, stopped at 33 minutes: with every run at one priority, the three
# loops had 52 % of a core each among some fourteen processes).
if {[catch {exec renice -n 5 -p [pid]} err]} { fail "cannot lower this bench's priority: $err" }

if {[catch {
    set header [file normalize [deck::env SIGNOFF_HEADER]]
    set netlist [file normalize [deck::env SIGNOFF_NETLIST]]
    set dir [file normalize [deck::env SIGNOFF_DIR]]
    set corner [deck::env SIGNOFF_CORNER]
} err]} { fail $err }
if {![info exists env(SPICE_USERINIT_DIR)]} {
    set init [file join $root build spice]
    if {![file isfile [file join $init .spiceinit]]} { fail "SPICE_USERINIT_DIR is not set and build/spice/.spiceinit is missing (make spiceinit)" }
    set env(SPICE_USERINIT_DIR) $init
}

# A header parameter (.param NAME=VALUE), a number.
proc header_param {header name} {
    if {![regexp -line -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" [deck::slurp $header] -> v] || ![string is double -strict $v]} {
        return -code error "the header $header sets no number for $name"
    }
    return $v
}

# The value of an element of a cell in the netlist: {965*rfac} with the corner's factors.
proc cell_value {netlist cell element rfac cfac} {
    lassign [mismatch::subckt [deck::slurp $netlist] $cell] ports body
    foreach line $body {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] $element]} {
            set v [string trim [lindex $w 3] "{}"]
            set v [string map [list rfac $rfac cfac $cfac] [string tolower $v]]
            foreach {suffix mult} {meg e6 f e-15 p e-12 n e-9 u e-6 k e3} {
                regsub -all "(\[0-9.\]+)$suffix\\y" $v "\\1$mult" v
            }
            if {[catch {expr $v} x] || ![string is double -strict $x]} { return -code error "cannot read $element of $cell: [lindex $w 3]" }
            return [expr {double($x)}]
        }
    }
    return -code error "no element $element in the cell $cell"
}

# The per-band codes, from the one line of rtl/icode_table.svh.
proc icode_table {root} {
    set lines {}
    foreach line [split [deck::slurp [file join $root rtl icode_table.svh]] \n] {
        if {[string first ICODE_TABLE $line] >= 0 && ![regexp {^\s*//} $line]} { lappend lines $line }
    }
    if {[llength $lines] != 1} { return -code error "rtl/icode_table.svh: [llength $lines] ICODE_TABLE lines, not one" }
    set codes [regexp -all -inline {4'd(\d+)} [lindex $lines 0]]
    set out {}
    foreach {all c} $codes { lappend out $c }
    if {[llength $out] != 8} { return -code error "rtl/icode_table.svh: [llength $out] codes, not 8" }
    return $out
}

# pump_codes (the unit current of every icode and the up source at each): benches/model/charge.tcl.

# A band's frequency at the control voltages VS (V): the ring bench's circuit (benches/ring/deck.tcl:
# the vco with its real loads, outbuf into 25 fF, the divider and the retimer on osc, vctrl from
# an ideal source), one ngspice run, a transient each from initial conditions, at most 2 ps a step
# (as the ring bench: the loads' edges need it), long enough for 5 rising crossings after 0.6 ns
# at FMIN (Hz) or more. Each frequency is (n - 1) / (t_last - t_first) over the crossings after
# 0.6 ns (ring::frequency). Returns {fs cpu}; fails on any ngspice error, a transient that
# stopped short or a point with fewer than 4 crossings.
proc band_freqs {header netlist root dir band vs fmin} {
    return [lindex [band_freqs_all $header $netlist $root $dir [list [list $band $vs $fmin]]] 0]
}

# band_freqs for several bands at once, one ngspice run each side by side (deck::ngspice_all):
# SPECS is a list of {band vs fmin}; returns a list of {fs cpu}, in SPECS' order.
proc band_freqs_all {header netlist root dir specs} {
    file mkdir $dir
    set vdd [deck::header_vdd $header]
    set decks {}
    foreach spec $specs {
        lassign $spec band vs fmin
        set tstop [expr {0.6e-9 + 5.5 / $fmin}]
        set tag b${band}_[llength $vs]
        set d "* model: band $band at [llength $vs] control voltages\n.include \"$header\"\n.include \"$netlist\"\n"
        foreach block {vco mmd retime} { append d ".include \"[file join $root spice $block.sp]\"\n" }
        append d [ring::circuit $band [lindex $vs 0]]
        append d ".ic v(vdd)=$vdd v(osc)=0\n.options method=trap\n.control\nset wr_singlescale\n"
        set i 0
        foreach v $vs {
            append d "alter vc dc = $v\ntran 1p [format %.4g $tstop] 0 2p uic\nwrdata ${tag}_p$i.data v(osc)\n"
            incr i
        }
        append d "echo band_freqs: analysis done\n.endc\n.end\n"
        if {[lsearch -exact $decks $tag.sp] >= 0} { return -code error "band_freqs_all: band $band twice at [llength $vs] points" }
        deck::spit [file join $dir $tag.sp] $d
        lappend decks $tag.sp
    }
    set logs [deck::ngspice_all $dir $decks]
    set out {}
    foreach spec $specs deckname $decks log $logs {
        lassign $spec band vs fmin
        set tstop [expr {0.6e-9 + 5.5 / $fmin}]
        set tag [file rootname $deckname]
        if {[string first "band_freqs: analysis done" $log] < 0} { return -code error "band_freqs: the deck $tag did not reach its end" }
        set fs {}
        set i 0
        foreach v $vs {
            set wave [ring::read_wave [file join $dir ${tag}_p$i.data]]
            if {[lindex $wave end-1] < 0.999 * $tstop} { return -code error "band_freqs: band $band, the transient at $v V stopped short" }
            lappend fs [ring::frequency [ring::rising_crossings $wave [expr {$vdd / 2.0}]] 0.6e-9 4]
            incr i
        }
        lappend out [list $fs [deck::cpu_seconds $deckname]]
    }
    return $out
}

# NPOINTS control voltages from lo to hi.
proc window_points {lo hi npoints} {
    set vs {}
    for {set i 0} {$i < $npoints} {incr i} { lappend vs [format %.4f [expr {$lo + ($hi - $lo) * $i / ($npoints - 1)}]] }
    return $vs
}

# The bands that band search picks (the band whose frequency at mid-window is nearest) for every
# channel of the rows: N = 12..24 and N +- 1/64 inside 12..24 (model/icode_table.py's list).
proc picked_bands {fmids} {
    set picked {}
    for {set n 12} {$n <= 24} {incr n} {
        foreach ratio [list [expr {$n - 1/64.0}] $n [expr {$n + 1/64.0}]] {
            if {$ratio < 12 || $ratio > 24} { continue }
            set fc [expr {$ratio * 250e6}]
            set best 0
            for {set b 1} {$b < 8} {incr b} {
                if {abs([lindex $fmids $b] - $fc) < abs([lindex $fmids $best] - $fc)} { set best $b }
            }
            if {[lsearch -exact $picked $best] < 0} { lappend picked $best }
        }
    }
    return [lsort -integer $picked]
}

# The bands whose reach over the control window may hold a 5 % hop within the synthesizer's 3.0 to
# 6.0 GHz: those whose mid-window frequency lies between 3.0 GHz / 1.6 and 6.0 GHz / 0.6, the
# factors model/figures.py (REACH_LO, REACH_HI) takes as a band's reach at most, well outside the
# measured curves' ends (0.71 to 0.78 and 1.29 to 1.46 of their mid-window frequency over W26's
# fifteen points); figures.py fails when a measured band's ends lie outside them.
proc hop_bands {fmids} {
    set out {}
    for {set b 0} {$b < 8} {incr b} {
        set f [lindex $fmids $b]
        if {$f >= 3.0e9 / 1.6 && $f <= 6.0e9 / 0.6} { lappend out $b }
    }
    return $out
}

proc jnum {x} { return [format %.10g $x] }
# The parameters' note on the icode law (mismatch::law's dict): the least and the largest step in
# LSB with their seed and lower icode, the falling steps, the steps and seeds counted.
proc law_json {law} {
    lassign [dict get $law least] lx ls lk
    lassign [dict get $law largest] gx gs gk
    return "\{\"least_step_lsb\": [jnum $lx], \"least_seed\": $ls, \"least_icode\": $lk, \"largest_step_lsb\": [jnum $gx], \"largest_seed\": $gs, \"largest_icode\": $gk, \"falling_steps\": [dict get $law falling], \"steps\": [dict get $law steps], \"seeds\": [dict get $law seeds]\}"
}
proc jlist {xs} { return "\[[join [lmap x $xs {jnum $x}] {, }]\]" }
proc jstr {s} { return "\"[string map {\" \\\" \\ \\\\ \n { }} $s]\"" }

if {[catch {
    file mkdir $dir
    set vdd [deck::header_vdd $header]
    set rfac [header_param $header rfac]
    set cfac [header_param $header cfac]
    set table [icode_table $root]
    set temp [deck::header_temp $header]
    # A crossing of the supply's and the temperature's ends (signoff's `at` of the bandwidth rows
    # bw_low_range, bw_high_range and peaking_range): the
    # bench measures there what those rows' figures need, the window (1), the codes (2), the ring
    # (3) and the filter (6), and prints bw_min_mhz, bw_max_mhz and peaking_db alone; the bias's
    # start-up, the charge deck, the unit spread, the icode law, the nominal die and the noise
    # estimate (2a, 4, 5, 5a, 5b, 8) stand at the corners' own points, where their rows do.
    source [file join $root scripts corners.tcl]
    # A row's `at` point that is the corner's own (ss at 0.665 V and 125 C, ff at 0.735 V and -40 C)
    # is run as a crossing too: signoff runs the corner's own rows apart, and its header's title
    # line names the point of an `at` run ("* ss temp=125 vdd=0.665"; "* ss" for the corner's own
    # rows), so the whole bench does not run twice at one point. (signoff documents no variable that
    # tells an `at` run from the corner's own; a title that stops naming the point makes such a run
    # the whole bench again: slower, its figures the same.)
    set title [lindex [split [deck::slurp $header] \n] 0]
    set at_run [regexp {^\*\s*\S+\s.*\mtemp=} $title]
    set crossing [expr {$mode eq "model" && (![corner_own_point $corner $vdd $temp] || $at_run)}]
    puts "# model bench ($mode) at corner $corner: vdd $vdd V, $temp C, rfac $rfac, cfac $cfac; icode table $table[expr {$crossing ? "; a crossing of the operating range's ends, the bandwidth rows alone" : ""}]"

    # 8 (started here). The noise estimate's measurements at the typical corner share nothing with
    # the fit (their own ring point, stage, pump and filter decks: benches/model/noise_run.tcl,
    # noise::measure_all at 4.00390625 GHz), so they run beside steps 1 to 7 in a process of their
    # own, and step 8 waits for it.
    # (only at the typical corner's own point, 0.7 V and 25 C, where the jitter rows stand: at the
    # crossings of the supply's and the temperature's ends the bench fits the model for the
    # bandwidth rows alone and prints no jitter_ps)
    set noise_pipe ""
    if {$corner eq "tt" && $mode eq "model" && !$crossing} {
        set noise_pipe [deck::side_open [list nice -n $::deck::side_nice tclsh [file join $root benches model noise_run.tcl] $header $netlist [file join $dir noise] 16.015625 2>@1]]
    }

    # 1. the window
    set w [pump_window_detail $header $netlist $root [file join $dir window]]
    set vc_lo [dict get $w vc_lo]; set vc_hi [dict get $w vc_hi]; set vc_mid [dict get $w vc_mid]
    puts "# pump window [format %.4f $vc_lo] to [format %.4f $vc_hi] V, mid-window [format %.4f $vc_mid] V; up over down [format %+.2f [dict get $w match_pct]] %"

    # 2. the unit current of every code
    lassign [pump_codes $header $netlist $dir $vc_mid] iu_a iup_ratios c used
    set cpu [expr {$cpu + $c}]
    # the first of pump_codes' methods, its default order's
    info default pump_codes methods order
    set first [lindex $order 0]
    set others [lsearch -all -not -exact $used $first]
    puts "# pump codes: [format %.1f $c] s; operating points by the method $first (benches/model/charge.tcl pump_codes_options)[expr {[llength $others] ? ", icode(s) [join $others {, }] by [join [lsort -unique [lmap i $others {lindex $used $i}]] { and }] (benches/model/charge.tcl pump_codes)" : " at every code"}]"
    puts "# unit current at mid-window: icode 0 [format %.3f [expr {[lindex $iu_a 0] * 1e6}]] uA, 7 [format %.3f [expr {[lindex $iu_a 7] * 1e6}]] uA, 15 [format %.3f [expr {[lindex $iu_a 15] * 1e6}]] uA"

    # 2a (bench model). The bias cell's start-up alone (benches/model/bias_start.tcl): a 1 us and a
    # 100 us supply ramp from 0 V and a dip to 0.3 V and back, each ending at the operating point's
    # reference current with no standing start-up current, or the bench fails naming the case.
    if {$mode eq "model" && !$crossing} {
        set bs [biasstart::run $header $netlist [file join $dir bias_start]]
        set cpu [expr {$cpu + [dict get $bs cpu_s]}]
        puts [biasstart::report $bs]
    }

    # 3. the ring: every band (bench model), or for the step only the band of the loop's preset
    foreach f {benches/ring/deck.tcl benches/ring/measure.tcl} {
        if {![file isfile [file join $root $f]]} { error "no $f: the ring's circuit and crossings come from it" }
        source [file join $root $f]
    }
    if {$mode eq "model"} {
        # every band at mid-window (band search), from band 7 down: each band runs at 0.7 of the
        # band above or more; then the bands that some channel picks over the whole window
        set fmids [lrepeat 8 0.0]
        set fest 3e9
        set c 0.0
        for {set b 7} {$b >= 0} {incr b -1} {
            lassign [band_freqs $header $netlist $root [file join $dir ring] $b [list $vc_mid] $fest] fs cb
            lset fmids $b [lindex $fs 0]
            set c [expr {$c + $cb}]
            set fest [expr {0.7 * [lindex $fs 0]}]
        }
        set picked [picked_bands $fmids]
        # at a corner's own point also every band that a 5 % hop within one band may use (the
        # model's settle_hops_ns, model/figures.py hop_list, which fails if a band it needs has
        # its mid-window point only)
        set curved [expr {$crossing ? $picked : [lsort -integer -unique [concat $picked [hop_bands $fmids]]]}]
        set bands {}
        set vs [window_points $vc_lo $vc_hi 5]
        # the curves are independent runs: side by side
        set curves [band_freqs_all $header $netlist $root [file join $dir ring] [lmap b $curved {list $b $vs [expr {0.5 * [lindex $fmids $b]}]}]]
        for {set b 0} {$b < 8} {incr b} {
            set i [lsearch -exact $curved $b]
            if {$i >= 0} {
                lassign [lindex $curves $i] fs cb
                set c [expr {$c + $cb}]
                lappend bands [list $b $vs $fs]
            } else {
                lappend bands [list $b [list $vc_mid] [list [lindex $fmids $b]]]
            }
        }
        set cpu [expr {$cpu + $c}]
        puts "# ring (its loads as in the ring bench): 8 bands at mid-window [lmap f $fmids {format %.3f [expr {$f / 1e9}]}] GHz; bands $curved at 5 points over the window ($picked, which the channels pick[expr {$crossing ? "" : "; and those whose reach may hold a 5 % hop within 3.0 to 6.0 GHz"}]; [format %.1f $c] s)"
        # the band and code of channel 16+1/8
        set best 0
        for {set b 1} {$b < 8} {incr b} {
            if {abs([lindex $fmids $b] - 16.125 * 250e6) < abs([lindex $fmids $best] - 16.125 * 250e6)} { set best $b }
        }
        set icode_c [lindex $table $best]
        set dband [die::band [dict create {*}[concat {*}[lmap b {0 1 2 3 4 5 6 7} {list $b [lindex $fmids $b]}]]] [expr {(16 + 1 / 64.0) * 250e6}]]
        set icode_d [lindex $table $dband]
    } else {
        foreach f {benches/lib/loopdeck.tcl} {
            if {![file isfile [file join $root $f]]} { error "no $f: the step bench needs it" }
            source [file join $root $f]
        }
        set ctx [loopdeck::context]
        set preset [loopdeck::preset $ctx]
        set cpu [expr {$cpu + [dict get $preset cpu_s]}]
        set sband [dict get $preset band]
        set icode_c [dict get $preset icode]
        puts "# the loop's preset at [dict get $ctx ratio]: band $sband, icode $icode_c, vctrl0 [format %.4f [dict get $preset vctrl0]] V ([format %.1f [dict get $preset cpu_s]] s)"
        set vs [window_points $vc_lo $vc_hi 5]
        # the die table's channel 16+1/64: the band nearest it at mid-window among those that the
        # preset's search measured (band search's choice when they bracket it), measured over the
        # window too when it is not the preset's (the two curves side by side)
        set dband [die::band [dict get $preset fmid] [expr {(16 + 1 / 64.0) * 250e6}]]
        set specs [list [list $sband $vs [expr {0.5 * [dict get $preset fmid $sband]}]]]
        if {$dband != $sband} { lappend specs [list $dband $vs [expr {0.5 * [dict get $preset fmid $dband]}]] }
        set curves [band_freqs_all $header $netlist $root [file join $dir ring] $specs]
        lassign [lindex $curves 0] fs c
        set cpu [expr {$cpu + $c}]
        puts "# ring: band $sband over the window, [llength $vs] points ([format %.1f $c] s)"
        set bands {}
        for {set b 0} {$b < 8} {incr b} { lappend bands [expr {$b == $sband ? [list $b $vs $fs] : [list $b {} {}]}] }
        if {$dband != $sband} {
            lassign [lindex $curves 1] fs c
            set cpu [expr {$cpu + $c}]
            lset bands $dband [list $dband $vs $fs]
            puts "# ring: band $dband (channel 16+1/64's) over the window, [llength $vs] points ([format %.1f $c] s)"
        } else {
            puts "# ring: channel 16+1/64 takes the same band $sband"
        }
        set icode_d [lindex $table $dband]
        puts "# ring: the other bands are not measured for the step"
    }

    # 4. the charge bench (at the corners' own points; at a crossing the DC law of step 2 alone)
    # At a crossing the unit current of every code is the DC deck's of step 2 (the bias, the units
    # and the up source as the core wires them, cp at mid-window), unscaled: the charge deck's
    # transient, the larger part of a crossing's cost, gives the bandwidth rows only its scale of
    # the DC law, which the corners' own runs print as charge_scale (1.0124 at tt, 1.0069 at ss and
    # 1.0210 at ff in the development runs of 2026-12-23 18:47 UTC, model), so a crossing's
    # bandwidths read some 1 to 2 % low; the DAC's gain, bend and lock point, which no crossing's
    # row reads, stay unmeasured there (null in its parameters).
    if {$crossing} {
        set ch {}
        set iu16 [expr {16.0 * [lindex $iu_a $icode_c]}]
        puts "# charge: not run at a crossing; 16 Iu [format %.3f [expr {$iu16 * 1e6}]] uA at icode $icode_c from the DC law (step 2)"
    } else {
        # (largest step 2 ps from the start: at 5 ps the ff deck stopped on 'Timestep too small' at a
        # phi0 edge, docs/failures/model-charge-op-singular.md; the step bench needs no bb sweep). The
        # sweep reaches 720 ps: the pfd's bb replica decides 23 to 55 ps after the lock point of k = 0,
        # between 580 and 600 ps at tt and ss (docs/failures/pfd-bb-decision-point.md), so a sweep that
        # ended at 600 ps could miss its fall.
        # (no sweep in either bench: the decision point comes from the nominal die's bisection, 5b)
        set bbds {}
        set ch [charge::run $header $netlist $root [file join $dir charge] -icode $icode_c -vcp $vc_mid -ks {0 8 16} \
            -bbds $bbds -tmax 2p]
        set cpu [expr {$cpu + [dict get $ch cpu_s]}]
        set iu16 [dict get $ch iu16]
        set tv 250e-12
        puts "# charge (icode $icode_c, cp at mid-window, Tv 250 ps): 16 Iu [format %.3f [expr {$iu16 * 1e6}]] uA, lock point at k = 0 [format %.2f [expr {[dict get $ch lock0] * 1e12}]] ps, Tup [format %.1f [expr {[dict get $ch tup] * 1e12}]] ps ([format %.1f [dict get $ch cpu_s]] s)"
        puts "# charge: DAC gain [format %.4f [dict get $ch gain]] (step [format %.4f [expr {[dict get $ch dq_per_k] * 1e15}]] fC a unit of k against Iu Tv [format %.4f [expr {$iu16 / 16 * $tv * 1e15}]] fC), bend at k = 0 8 16: [lmap x [dict get $ch bend] {format %+.4f $x}] units, fixed charge [format %+.3f [expr {[dict get $ch qfix] * 1e15}]] fC"
        puts "# charge: cancellation pulse [format %.3f [expr {[dict get $ch cancel_q] * 1e15}]] fC, centroid [format %.1f [expr {[dict get $ch cancel_centroid] * 1e12}]] ps after phi0, width [format %.1f [expr {[dict get $ch cancel_width] * 1e12}]] ps (a rectangle: 125 and 250 ps)[expr {[dict get $ch bb_point] ne {} ? "; bb decides at [format %.1f [expr {[dict get $ch bb_point] * 1e12}]] ps ([dict get $ch bb_sweep])" : {}}]"
        puts "dac_gain = [format %.5f [dict get $ch gain]]"
        puts "lock0_ps = [format %.3f [expr {[dict get $ch lock0] * 1e12}]]"
        puts "charge_scale = [format %.5f [expr {$iu16 / 16.0 / [lindex $iu_a $icode_c]}]]"
    }

    # (5 to 5b stand at the corners' own points: not at a crossing)
    set law {}
    if {!$crossing} {
        # 5. the unit spread (both benches: the model's frac_spur takes its units, the step's die
        # table its currents and bias operating points), at the charge deck's icode in `model` and at
        # channel 16+1/64's in `step` (the die table's)
        set icode_m [expr {$mode eq "step" ? $icode_d : $icode_c}]
        file mkdir [file join $dir mismatch]
        set bop [charge::bias_ic $header $netlist [file join $dir mismatch] $icode_m]
        set mm [mismatch::run $header $netlist [file join $dir mismatch] -icode $icode_m -vcp $vc_mid -bias_op $bop]
        set cpu [expr {$cpu + [deck::cpu_seconds charge_bias.sp]}]
        set cpu [expr {$cpu + [dict get $mm cpu_s]}]
        puts "# mismatch: [dict get $mm seeds] seeds (1 to 30), delvtrand sigma 15 mV a transistor instance, icode $icode_m: units [format %.1f [expr {100 * [dict get $mm unit_sigma]}]] % (one sigma about their seed's mean), up source over sixteen units [format %.1f [expr {100 * [dict get $mm iup_sigma]}]] %, the seeds' mean unit current [format %.1f [expr {100 * [dict get $mm icp_sigma]}]] %"
        puts "unit_sigma_pct = [format %.3f [expr {100 * [dict get $mm unit_sigma]}]]"
        puts "iup_sigma_pct = [format %.3f [expr {100 * [dict get $mm iup_sigma]}]]"
        puts "icp_sigma_pct = [format %.3f [expr {100 * [dict get $mm icp_sigma]}]]"

        # 5a (bench model). Each seed's icode law (benches/model/mismatch.tcl mismatch::law: the same
        # 30 dies, each seed's bias stepped through the codes 0..15 in one transient, then its units
        # at its vbn of every code): the least and the largest step over the seeds and codes in the
        # seed's own mean step, and the steps that fall. A comment line and the parameters' notes,
        # no figure. The law at this bench's icode must be the unit spread deck's seeds' mean unit
        # current (the same dies in two decks) within 1 %, that deck's own settling.
        set law {}
        if {$mode eq "model"} {
            set ldir [file join $dir law]
            file mkdir $ldir
            set lbop [charge::bias_ic $header $netlist $ldir 0]
            set cpu [expr {$cpu + [deck::cpu_seconds charge_bias.sp]}]
            set law [mismatch::law $header $netlist $ldir -vcp $vc_mid -bias_op $lbop]
            set cpu [expr {$cpu + [dict get $law cpu_s]}]
            set agree 0.0
            dict for {s c} [dict get $mm currents] {
                if {![dict exists $law laws $s]} { error "the icode law has no seed $s of the unit spread deck" }
                set m [expr {[tcl::mathop::+ {*}[dict get $c units]] / 16.0}]
                set d [expr {[lindex [dict get $law laws $s] $icode_m] / $m - 1}]
                if {abs($d) > abs($agree)} { set agree $d }
            }
            if {abs($agree) > 0.01} { error "the icode law at icode $icode_m parts from the unit spread deck's mean unit current by [format %+.2f [expr {100 * $agree}]] % on a seed: not the same dies" }
            lassign [dict get $law least] lx ls lk
            lassign [dict get $law largest] gx gs gk
            puts "# icode law over the [dict get $law seeds] seeds: least step [format %+.2f $lx] LSB (seed $ls, icode $lk to [expr {$lk + 1}]), [dict get $law falling] of [dict get $law steps] steps falling; largest step [format %.2f $gx] LSB (seed $gs, icode $gk to [expr {$gk + 1}])"
            puts "# icode law: each seed's mean unit current at icode 0..15 (cp at mid-window), its steps over its own mean step (I15 - I0) / 15; settled within [format %.5f [dict get $law settle]] of a step, at icode $icode_m within [format %.4f [expr {100 * abs($agree)}]] % of the unit spread deck's ([format %.1f [dict get $law cpu_s]] s: the biases' transient [format %.1f [deck::cpu_seconds law.sp]] s, the units' sweep [format %.1f [deck::cpu_seconds law_units.sp]] s)"
        }

        # decks at once: MODEL_DIE_JOBS (3 unless set; one ngspice thread each)
        set djobs [expr {[info exists env(MODEL_DIE_JOBS)] && $env(MODEL_DIE_JOBS) ne "" ? $env(MODEL_DIE_JOBS) : 3}]
        if {![string is integer -strict $djobs] || $djobs < 1 || $djobs > 8} { error "MODEL_DIE_JOBS must be a whole number from 1 to 8, not '$djobs'" }
        set bops [dict get $mm bias_op]
        dict set bops 0 $bop
        if {$mode eq "model"} {
        # 5b (bench model). The nominal die alone (benches/model/die.tcl, seed 0: no offsets, its wide
        # bisection read to 10 ps, its lock point from its own line): bb's decision point less its L0 is
        # the parameters' bb_offset_s, which frac_spur takes through the trim. The trim's spur moves by
        # some 10 dB between 10 and 20 ps of that offset (docs/failures/pump-mismatch-spread.md, the
        # model study), so a charge deck's sweep (40 ps or more between its points, at 2 ps steps) is
        # too coarse for it; this one deck is the die table's seed 0, the same measure at 1/31 of its
        # decks.
        set drows [die::run $header $netlist [file join $dir die] -seeds {} -icode $icode_c -vcp $vc_mid -bias_op $bops -jobs 1]
        set cpu [expr {$cpu + $die::cpu}]
        lassign [die::merge $drows {} [lindex $iup_ratios $icode_c]] die_rows die_failed
        set d0 [lindex $die_rows 0]
        puts "# nominal die (benches/model/die.tcl, seed 0 alone, icode $icode_c, cp at mid-window, k = 0): [dict get $d0 comparisons] comparisons, [format %.1f $die::cpu] s; L0 [format %.2f [expr {[dict get $d0 lock_s] * 1e12}]] ps (the charge deck's [format %.2f [expr {[dict get $ch lock0] * 1e12}]] ps), Tup [format %.2f [expr {[dict get $d0 tup_s] * 1e12}]] ps, bb decides at [format %.1f [expr {[dict get $d0 bb_point_s] * 1e12}]] ps (bisection bracket [format %.1f [expr {[dict get $d0 bb_bracket_s] * 1e12}]] ps), [format %+.1f [expr {[dict get $d0 bb_offset_s] * 1e12}]] ps after its L0"
        puts "bb_offset_ps = [format %.2f [expr {[dict get $d0 bb_offset_s] * 1e12}]]"
        puts "nominal_die_cpu_s = [format %.1f $die::cpu]"
        } else {
        # 5b (bench step). The die table (benches/model/die.tcl): the same seeds, every transistor of
        # the pump and of the pfd drawn; each seed's lock point, up pulse and bb's decision point, at
        # channel 16+1/64's icode
        set drows [die::run $header $netlist [file join $dir die] -seeds [dict keys [dict get $mm currents]] -icode $icode_d -vcp $vc_mid -bias_op $bops -jobs $djobs]
        set cpu [expr {$cpu + $die::cpu}]
        lassign [die::merge $drows [dict get $mm currents] [lindex $iup_ratios $icode_d]] die_rows die_failed
        set d0 [lindex $die_rows 0]
        set ncomps [tcl::mathop::+ {*}[lmap r $drows {dict get $r comparisons}]]
        set seeds [dict keys [dict get $mm currents]]
        set nwide [llength [lsearch -all -exact [lmap r [lrange $die_rows 1 end] {dict get $r mode}] wide]]
        puts "# die table: the nominal die and seeds [lindex $seeds 0] to [lindex $seeds end] (the unit spread's), delvtrand sigma 15 mV on every transistor of the bias, sixteen units, up source and pfd ([die::devices $netlist] a die), icode $icode_d (channel 16+1/64's band $dband), cp at mid-window, k = 0; [llength $drows] dies, $ncomps comparisons of 4 ns, largest step [format %.0f [expr {$die::tmax * 1e12}]] ps, $djobs deck(s) at once, [format %.1f $die::cpu] s"
        set nmed [llength [lsearch -all -exact [lmap r [lrange $die_rows 1 end] {dict get $r mode}] medium]]
        puts "# die table: each deck starts from a DC operating point of the whole die; the nominal die: $die::nsettle0 settling comparisons, a bisection of $die::nbisect on t_ref - t_phi0 from [format %.0f [expr {$die::c0 * 1e12}]] ps; the seeds: $die::nsettle settling comparisons (the last two their lock line), a bisection of $die::nbisect_c from their replica's delay plus the nominal's sampler share ($nmed seeds beyond its reach ran again with a bisection of $die::nbisect_m from [format %.0f [expr {$die::shift_m * 1e12}]] ps beyond, $nwide with the nominal's)"
        puts "# die table: the nominal die: L0 [format %.2f [expr {[dict get $d0 lock_s] * 1e12}]] ps (the charge deck's [format %.2f [expr {[dict get $ch lock0] * 1e12}]] ps), Tup [format %.2f [expr {[dict get $d0 tup_s] * 1e12}]] ps, bb decides at [format %.1f [expr {[dict get $d0 bb_point_s] * 1e12}]] ps (bisection bracket [format %.1f [expr {[dict get $d0 bb_bracket_s] * 1e12}]] ps), [format %+.1f [expr {[dict get $d0 bb_offset_s] * 1e12}]] ps after its L0"
        puts "# die table: dac_gain of every seed is the nominal's (the charge deck's [format %.4f [dict get $ch gain]] at icode $icode_c[expr {$icode_c == $icode_d ? "" : ", not the die table's $icode_d"}]), not measured per seed"
        set nrel [llength [lsearch -all -not -exact [lmap r $die_rows {dict get $r lock_decks}] 0]]
        puts "# die table: $nrel measured dies took their lock point from lock decks of their own (one settling comparison and two [format %.0f [expr {$die::dl * 1e12}]] ps either side of the line's estimate, at most $die::nrelock; the reach [format %.0f [expr {$die::dmin * 1e12}]] to [format %.0f [expr {$die::dmax * 1e12}]] ps)"
        foreach r $die_failed { puts "# die table: seed [dict get $r seed] gave no figures: [dict get $r failed]" }
        set starts [lmap r $die_rows {dict get $r op}]
        puts "# die table: operating points of the measured dies: [llength [lsearch -all -exact $starts src]] by source stepping, [llength [lsearch -all -exact $starts gmin]] by gmin stepping, [llength [lsearch -all -exact $starts uic]] none (from uic, $die::nsettle_uic settling comparisons)"
        deck::spit [file join $dir die_table.csv] [die::csv $die_rows $die_failed]
        puts "bb_offset_ps = [format %.2f [expr {[dict get $d0 bb_offset_s] * 1e12}]]"
        puts "die_cpu_s = [format %.1f $die::cpu]"
        puts "die_failed_seeds = [llength $die_failed]"
        if {[llength $die_rows] > 2} {
            lassign [die::offset_range $die_rows] omin omax
            set locks [lmap r [lrange $die_rows 1 end] {dict get $r lock_s}]
            set tups [lmap r [lrange $die_rows 1 end] {dict get $r tup_s}]
            set drifts [lsearch -all -inline -not -exact [lmap r [lrange $die_rows 1 end] {dict get $r drift_s}] ""]
            set nodrift [expr {[llength $die_rows] - 1 - [llength $drifts]}]
            if {[llength $drifts]} {
                set left [tcl::mathfunc::max {*}[lmap x $drifts {expr {abs($x)}}]]
                puts "# die table: settling left: the up pulse moved by at most [format %.2f [expr {$left * 1e12}]] ps from the first to the last comparison of a seed's bisection at t_ref - t_phi0 of Tv ([format %.0f [expr {$die::tv * 1e12}]] ps) or more, over [llength $drifts] seeds; $nodrift seeds had fewer than two such comparisons and give none"
                puts "die_settling_left_ps = [format %.3f [expr {$left * 1e12}]]"
            } else {
                puts "# die table: settling left unmeasured: no seed had two comparisons of its bisection at t_ref - t_phi0 of Tv or more"
            }
            puts "# die table: over the [expr {[llength $die_rows] - 1}] seeds measured, bb's decision point less L0 [format %+.1f [expr {$omin * 1e12}]] to [format %+.1f [expr {$omax * 1e12}]] ps, L0 [format %.1f [expr {[tcl::mathfunc::min {*}$locks] * 1e12}]] to [format %.1f [expr {[tcl::mathfunc::max {*}$locks] * 1e12}]] ps, Tup [format %.1f [expr {[tcl::mathfunc::min {*}$tups] * 1e12}]] to [format %.1f [expr {[tcl::mathfunc::max {*}$tups] * 1e12}]] ps"
            foreach {ghz tvv} {6.0 166.667e-12 4.0 250e-12 3.0 333.333e-12} {
                lassign [die::inside $die_rows $tvv 0.1 0.9] nin nof
                puts "# die table: at [format %.1f $ghz] GHz (Tv [format %.1f [expr {$tvv * 1e12}]] ps) $nin of $nof seeds decide strictly inside L0 + 0.1 Tv .. L0 + 0.9 Tv ([format %.1f [expr {0.1 * $tvv * 1e12}]] to [format %.1f [expr {0.9 * $tvv * 1e12}]] ps)"
            }
            # the spread over the 30 seeds is a figure only when every seed gave one
            if {![llength $die_failed]} {
                puts "bb_offset_min_ps = [format %.2f [expr {$omin * 1e12}]]"
                puts "bb_offset_max_ps = [format %.2f [expr {$omax * 1e12}]]"
            } else {
                puts "# die table: no bb_offset_min_ps or bb_offset_max_ps: [llength $die_failed] of the seeds gave no figures"
            }
        }
        }

    } else {
        puts "# a crossing: no unit spread, icode law or nominal die (5, 5a, 5b), which stand at the corners' own points"
    }

    # 6. the filter
    set r1 [cell_value $netlist lpf R1 $rfac $cfac]
    set c1 [cell_value $netlist lpf C1 $rfac $cfac]
    set c2 [cell_value $netlist lpf C2 $rfac $cfac]
    # the third pole: R2 from cp to vctrl and C3 from vctrl to vss
    set r2 [cell_value $netlist lpf R2 $rfac $cfac]
    set c3 [cell_value $netlist lpf C3 $rfac $cfac]
    puts "# filter: R1 [format %.1f $r1] ohm, C1 [format %.2f [expr {$c1 * 1e12}]] pF, C2 [format %.3f [expr {$c2 * 1e12}]] pF, R2 [format %.1f $r2] ohm, C3 [format %.3f [expr {$c3 * 1e12}]] pF"
    set fl [fastlock::measure $header $netlist [file join $dir fastlock] $vc_mid $c2 $c3 $r2]
    set cpu [expr {$cpu + [dict get $fl cpu_s]}]
    set r1f [dict get $fl r1_on]
    if {abs([dict get $fl r1_off] / $r1 - 1) > 0.01} { error "the lpf cell's R1 with the fast-lock switch off measures [format %.1f [dict get $fl r1_off]] ohm, not the netlist's [format %.1f $r1]" }
    puts "# filter: R1 with the fast-lock switch on [format %.1f $r1f] ohm, off [format %.1f [dict get $fl r1_off]] ohm (admittance at cp, 1 MHz, cp at [format %.4f $vc_mid] V)"
    puts "r1_fast_ohm = [format %.2f $r1f]"

    # 8. the noise estimate's measurements, typical corner (started with the bench, above)
    set noise_json ""
    if {$noise_pipe ne ""} {
        # A failure here leaves jitter_ps unprinted (its rows fail as not measured) and the other
        # rows standing: it is the noise estimate's, not the model's.
        lassign [deck::side_close $noise_pipe] nfail nout nerr
        if {$nfail || ![regexp -line {^cpu_s = ([0-9.]+)$} $nout -> ncpu] || ![regexp -line {^# channel \S+: band (\d+), icode (\d+),} $nout -> nband nicode]} {
            set why [lindex [regexp -inline -line {noise_run: FAIL: .*} $nout] 0]
            if {$why eq ""} { set why [lindex [split [string trim "$nout $nerr"] \n] end] }
            puts "# noise estimate's measurements failed, no jitter_ps: $why"
        } else {
            set cpu [expr {$cpu + $ncpu}]
            set noise_json [file join $dir noise noise_measured.json]
            puts "# noise estimate's measurements at 4.00390625 GHz: band $nband, icode $nicode ([format %.1f $ncpu] s, beside the fit)"
        }
    }

    # the parameters
    set bend_units [expr {$crossing ? {} : [dict get $ch bend]}]
    set src "model bench at corner $corner[expr {$crossing ? " ($vdd V, $temp C)" : ""}]: ring bench curves, pump currents at mid-window, [expr {$crossing ? "no charge deck (the DC law unscaled)" : "charge bench (icode $icode_c)"}], [expr {$crossing ? "no mismatch seeds and no nominal die (a crossing: the bandwidth rows alone)" : "[dict get $mm seeds] mismatch seeds"}], lpf with rfac $rfac and cfac $cfac, all in this run"
    set j "\{\n \"corner\": [jstr $corner],\n \"source\": [jstr $src],\n \"bands\": \["
    set parts {}
    foreach b $bands {
        lassign $b band vs fs
        lappend parts [expr {[llength $vs] ? "\{\"band\": $band, \"vctrl\": [jlist $vs], \"f_hz\": [jlist $fs]\}" : "null"}]
    }
    append j [join $parts ",\n  "] "\],\n"
    # the charge bench's unit current (as the transient sees it) scales the DC law of the codes
    set scale [expr {$iu16 / 16.0 / [lindex $iu_a $icode_c]}]
    append j " \"vc_lo\": [jnum $vc_lo], \"vc_hi\": [jnum $vc_hi],\n"
    append j " \"iu_a\": [jlist [lmap x $iu_a {expr {$x * $scale}}]],\n"
    if {$crossing} {
        # (a crossing: no charge deck, so no lock point, up pulse, DAC gain or bend)
        append j " \"iup_ratio\": [jnum [lindex $iup_ratios $icode_c]], \"lock_s\": null, \"tup_s\": null,\n"
        append j " \"dac_gain\": null, \"bend_k\": null, \"bend_units\": null,\n"
    } else {
        append j " \"iup_ratio\": [jnum [lindex $iup_ratios $icode_c]], \"lock_s\": [jnum [dict get $ch lock0]], \"tup_s\": [jnum [dict get $ch tup]],\n"
        append j " \"dac_gain\": [jnum [dict get $ch gain]], \"bend_k\": \[0, 8, 16\], \"bend_units\": [jlist $bend_units],\n"
    }
    # the nominal decision point: the nominal die's (a bisection, 10 ps bracket), against its own L0
    # (null at a crossing, where no die runs: the model's loop, which reads it, is not run there)
    append j " \"bb_offset_s\": [expr {$crossing ? "null" : [jnum [dict get $d0 bb_offset_s]]}],\n"
    append j " \"r1_ohm\": [jnum $r1], \"c1_f\": [jnum $c1], \"c2_f\": [jnum $c2], \"r2_ohm\": [jnum $r2], \"c3_f\": [jnum $c3], \"r1f_ohm\": [jnum $r1f],\n"
    if {!$crossing} {
        append j " \"unit_sigma\": [jnum [dict get $mm unit_sigma]], \"iup_sigma\": [jnum [dict get $mm iup_sigma]],\n"
        append j " \"units_rel\": \[[join [lmap r [dict get $mm units_rel] {jlist $r}] {, }]\],\n"
    }
    if {$mode eq "step" && [llength $die_rows] > 1} { append j " \"die\": [die::json $die_rows [dict get $ch gain]],\n" }
    append j " \"fref_hz\": 250000000.0,\n"
    append j " \"notes\": \{[expr {$crossing ? "" : "\"qfix_c\": [jnum [dict get $ch qfix]], \"cancel_centroid_s\": [jnum [dict get $ch cancel_centroid]], \"cancel_width_s\": [jnum [dict get $ch cancel_width]], "}][expr {$crossing ? "\"vdd\": [jnum $vdd], \"temp\": [jnum $temp]" : "\"icp_sigma\": [jnum [dict get $mm icp_sigma]]"}], \"charge_icode\": $icode_c, \"rfac\": [jnum $rfac], \"cfac\": [jnum $cfac][expr {$mode eq "step" ? ", [die::notes_json $die_failed $seeds]" : ""}][expr {$law ne {} ? ", \"icode_law\": [law_json $law]" : ""}]\}\n\}\n"
    set params [file join $dir model_params.json]
    deck::spit $params $j

    # the model's figures
    set args [list python3 [file join $root model figures.py] $params --out $dir]
    if {$noise_json ne ""} { lappend args --noise $noise_json }
    if {$mode eq "step"} { lappend args --die-only --die-band $dband }
    if {$crossing} { lappend args --bandwidth-only }
    # (in `step` the die table's figures run beside the two transients below: they share nothing)
    set figs [deck::side_open [concat [expr {$mode eq "step" ? [list nice -n $::deck::side_nice] : {}}] $args [list 2>@1]]]
    proc figures_done {figs} {
        lassign [deck::side_close $figs] failed out err
        if {$failed} { error "model/figures.py failed: $out$err" }
        puts -nonewline $out
        if {![regexp -line {^model_cpu_s = (\S+)} $out -> mc]} { error "model/figures.py printed no model_cpu_s" }
        return $mc
    }
    if {$mode eq "model"} { set cpu [expr {$cpu + [figures_done $figs]}] }

    if {$mode eq "step"} {
        # Two transients of the whole transistor loop, alike up to the step: from its lock point
        # (loopdeck::ref_edges with no phase error, the filter at its voltages in lock, the bias at
        # its operating point), STEP_SETTLE reference periods, then every later reference edge
        # 20 ps late (or not, in the second) for STEP_PERIODS periods (the model's response is
        # within 1.5 ps of the step's 20 ps by the 22nd period at tt, ss and ff). The response is
        # the difference of their output phases: what is left of the start (at ss the loop
        # settled some 17 ps from the lock probe's point, and the filter's start ran the ring
        # 150 to 200 ppm slow) is the same in both and cancels. The model's response is the same
        # difference of two model runs (model/stepcmp.py). docs/failures/model-step-start-drift.md.
        # The two runs go side by side (loopdeck::phase_steps: one ngspice each, at once).
        lassign [loopdeck::phase_steps $ctx [list \
            [list -preset $preset -settle $step_settle -periods $step_periods -name phase_step] \
            [list -preset $preset -settle $step_settle -periods $step_periods -name phase_step0 -step 0.0]]] st st0
        set cpu [expr {$cpu + [dict get $st cpu_s] + [dict get $st0 cpu_s]}]
        set cpu [expr {$cpu + [figures_done $figs]}]
        if {[llength [dict get $st0 theta]] != [llength [dict get $st theta]]} { error "the runs with and without the step give [llength [dict get $st theta]] and [llength [dict get $st0 theta]] periods" }
        foreach ta [dict get $st t] tb [dict get $st0 t] {
            if {abs($ta - $tb - [dict get $st step_s]) > 1e-12 && abs($ta - $tb) > 1e-12} { error "the runs with and without the step sample different edges ($ta, $tb s)" }
        }
        if {[dict get $st k] ne [dict get $st0 k] || [dict get $st k_before] ne [dict get $st0 k_before]} { error "the runs with and without the step hold different splits" }
        puts "# without the step the output phase moved [format %+.2f [expr {([lindex [dict get $st0 theta] end] - [lindex [dict get $st0 theta] 0]) * 1e12}]] ps over the same periods, [format %+.3f [expr {[dict get $st0 drift_s] * 1e12}]] ps in the period before the step (the loop's start, taken off)"
        dict set st theta [lmap a [dict get $st theta] b [dict get $st0 theta] {expr {$a - $b}}]
        set sj "\{\"t\": [jlist [dict get $st t]], \"theta\": [jlist [dict get $st theta]], \"k\": [jlist [dict get $st k]], \"k_before\": [jlist [dict get $st k_before]], \"step_s\": [jnum [dict get $st step_s]], \"band\": [dict get $st band], \"icode\": [dict get $st icode], \"frac\": [jnum [dict get $ctx ratio]]\}\n"
        deck::spit [file join $dir step_transistors.json] $sj
        set tran [expr {[dict get $st cpu_s] + [dict get $st0 cpu_s]}]
        set stats [dict get $st stats]
        set pts [expr {[dict exists $stats points] ? [dict get $stats points] : "?"}]
        set its [expr {[dict exists $stats iterations] ? [dict get $stats iterations] : "?"}]
        puts "# step: [format %.1f [expr {[dict get $st step_s] * 1e12}]] ps at the reference after $step_settle periods from the lock point, $step_periods periods after it; band [dict get $st band], icode [dict get $st icode], vctrl0 [format %.4f [dict get $st vctrl0]] V; transistors [dict get $st devices], two runs of [format %.1f [dict get $st sim_ns]] ns, [format %.1f [dict get $st cpu_s]] and [format %.1f [dict get $st0 cpu_s]] s (the first $pts time points, $its iterations)"
        puts "# fit for the step: [format %.1f [expr {$cpu - $tran}]] s (the preset [format %.1f [dict get $preset cpu_s]] s); the transients [format %.1f $tran] s"
        if {[catch {exec python3 [file join $root model stepcmp.py] $params [file join $dir step_transistors.json] --out $dir 2>@1} out]} { error "model/stepcmp.py failed: $out" }
        puts $out
        if {![regexp -line {^model_err_pct = } $out]} { error "model/stepcmp.py printed no model_err_pct" }
        puts "start_drift_ps = [format %.4f [expr {[dict get $st0 drift_s] * 1e12}]]"
        puts "step_tran_cpu_s = [format %.1f $tran]"
        puts "devices = [dict get $st devices]"
        puts "sim_ns = [format %.2f [dict get $st sim_ns]]"
    }
} err]} {
    fail $err
}
puts "cpu_s = [format %.1f $cpu]"
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $t_wall) / 1000.0}]]"
# the whole bench's processor time (its children's among it) and wall time, for CI's account
puts [deck::bench_cost $t_wall]
exit 0
