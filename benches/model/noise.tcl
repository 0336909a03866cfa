# noise: the ngspice measurements of the jitter estimate (the specification's row jitter: the
# integrated rms jitter from 100 kHz to 100 MHz at 4.00390625 GHz, typical corner). ngspice has no
# periodic noise analysis and its devices are silent in transient, so the phase noise is an
# estimate from simulated sensitivities and device noise: the ring's impulse sensitivity from
# small charge kicks in one transient, and the devices' noise from .noise at their bias points.
# model/noise.py turns what these procs measure into phase-noise spectra and the jitter.
#
# Every proc takes the corner's header (models, .temp, .param vdd rfac cfac wire_c), the leaf
# cells' netlist and a run folder, writes its decks, logs and data there, and raises an error when
# a simulation fails (deck::ngspice: a non-zero exit, any error line of ngspice, 'Timestep too
# small' included, or a log with no finished analysis) or when a measurement finds what it needs
# missing. No run is repeated with other steps or tolerances. Every .noise runs with the Sparse
# solver (KLU breaks .noise). ngspice prints noise spectra as densities per root hertz: the procs
# square them, so every PSD they return is single-sided, in A^2/Hz or V^2/Hz.
#
# Procs (each returns a dict; cpu_s is the processor time of its ngspice runs):
#   noise::ring_point header netlist dir nint ftarget ?band? ?vctrl?
#       The ring with its real loads (outbuf into 25 fF, the divider at ratio nint with its bits
#       through drvi, the retimer; vctrl through the lpf cell from a source on cp) at the band that
#       band search picks (the band whose frequency at mid-window is nearest ftarget, from band 4
#       outward) and the control voltage that gives ftarget to 5e-4; band and vctrl may be given
#       instead. Keys: band vctrl f_hz kv_hz_per_v (the local gain from the last two points)
#       vc_mid cpu_s.
#   noise::isf header netlist dir band vctrl nint fring ?nkicks? ?dq?
#       One transient of that ring (fring, its frequency from ring_point, places the kicks and
#       sets the largest step, 1/200 of its period), nkicks (36) triangular charge kicks of dq (1 fC) into osc,
#       each 4 periods plus 1/nkicks of a period after the last, so that they step through the
#       cycle. Keys: f0 (Hz), phase (of each kick after osc's rising crossing, 0..1), dt (the
#       delay of the later edges that it caused, s), h (the time advance per injected charge,
#       s/C: -dt/dq), fit_rms (the residual of the edge fits, s), bias (36 points of one
#       unkicked period: phase, v(n3) the input of the stage that drives osc, v(osc), v(vctrl),
#       v(vbp)), cpu_s.
#   noise::stage header netlist dir bias ?fmin fmax?
#       .noise of one vco_stage (the one that drives osc) at each bias point: its input, output,
#       vctrl and vbp held by sources at the point's voltages, the current into its output read
#       through a CCVS, so that the noise is its own devices' short-circuit current noise into the
#       node. Also the output current's derivatives against vctrl and vbp (1 mV steps). Keys:
#       freq (Hz), psd (one list a point, A^2/Hz), gc, gp (A/V, one a point), cpu_s.
#   noise::stage_devices header netlist dir bias ?fmin fmax?
#       The same stage device by device, every instance as the netlist draws it (a device drawn
#       as parallel instances is that many devices, each with its own noise and current): each
#       one's own drain current noise at its terminal voltages of each bias point, its
#       drain-to-source current, and the transfer of a current between its drain and source into
#       the output (see the proc). Keys: names, sets (each instance's parallel set, named by its
#       first instance), t, ids, freq, psd, cpu_s.
#   noise::replica header netlist dir vctrl
#       vco_bias with vctrl held: the noise voltage of vbp (its own devices) and dvbp/dvctrl.
#       Keys: freq, psd (V^2/Hz), dvbp_dvc, cpu_s.
#   noise::filter header netlist dir vctrl
#       The lpf cell, cp fed by the pump, a current source, so through a noiseless 1 Gohm from a
#       source at vctrl: the noise voltage at vctrl from R1 and R2 (the loop sees it through the
#       ring's gain, as a VCO-side source). Keys: freq, psd (V^2/Hz), cpu_s.
#   noise::pump header netlist dir vcp icode
#       The PFD/DAC's current sources at their on-state, cp held at vcp: the sixteen dac_unit (dn0 =
#       dn1 = vdd, vbn held: their own devices) and the up_src (upb = 0, vbp held); the reset
#       delay as its chain of static stages (noise::delay_chain: pfd's dn to nad, each stage's
#       devices copied from the netlist's pfd), each stage's output at its mid-transition point as
#       noise::edges takes a logic edge (input at the rail it switches to, output held at vdd/2:
#       the current and its noise); and the bias cell (its noise, correlated, reaches the units and
#       the up source: one .noise of the combination that moves the lock point, see below; the
#       chain follows no bias line). Then one transient of pfddac (ref, phi0, phi1 through 1 kohm
#       with 20 ps edges, Tv = 250 ps, k = 0, t_ref - t_phi0 = 450 ps) for the up pulse's width,
#       the reset delay and each stage's transition time. Keys: freq, iu (A, one unit), iup (A),
#       psd_units (all sixteen, A^2/Hz), psd_up, delay_stages (a list of dicts: name freq psd i tr,
#       in the chain's order), psd_bias (s^2/Hz of the lock point), tup (s), tch (s, the reset
#       delay: dn's fall to the chain's last node through vdd/2), cpu_s.
#   noise::edges header netlist dir ftarget
#       The edges that time the comparison besides the ring: the reference's input buffer (a drv)
#       and the retimer's output path (retime_ff); each switching node at its mid-transition point
#       (input at the switching rail, output held at vdd/2): noise and current at that point, and
#       the node's transition time from one transient of the block with its loads. And the
#       divider's output (mmd_negff's output inverter), whose jitter the retimer strips. Keys:
#       stages (a list of dicts: name block freq psd i tr), cpu_s.
#   noise::measure_all header netlist dir nint ftarget ?band? ?vctrl?
#       All of the above at the channel, in sub-folders of dir, the icode of the band from the
#       table; writes dir/noise_measured.json (model/noise.py reads it) and returns the same
#       dict, with costs (cpu_s of each step and in all). The model bench calls this at tt.
#   noise::write_json path dict
#       Writes a dict of numbers, lists of numbers, lists of lists and nested dicts as JSON.
#   noise::kick_shifts edges kicks
#       The measurement of isf, without ngspice (tests/test_noise.tcl).
#
# Cost at tt, measured (benches/model/noise_run.tcl, 2026-12-19 08:21 UTC, vco_stage as 24
# instances): ring_point 70 s of one core (band search from mid-window and a secant search,
# 12-period runs of the ring with its loads at 1/200 of a period), isf 126 s (41 ns of the same
# ring), stage 1.4 s, stage_devices 20 s (24 instances at 36 points), replica and filter under
# 0.1 s, pump 8 s (45 s with the chain of twelve stages: its transient and 12 .noise decks, 2026-12-21
# 13:01 UTC, the machine shared), edges 2 s: 228 s in all. Given band and vctrl, ring_point takes two ring runs
# (about 45 s).

set noise_lib_dir [file dirname [file normalize [info script]]]
source [file join $noise_lib_dir .. lib deck.tcl]
source [file join $noise_lib_dir .. lib measure.tcl]
source [file join $noise_lib_dir .. lib pump_window.tcl]
namespace eval noise {
    variable root [file normalize [file join $::noise_lib_dir .. ..]]
    # Largest time step of the ring transients: 200 a period of the channel (the specification's
    # conventions for jitter).
    variable steps_per_period 200
    # The .noise grid, points a decade.
    variable per_decade 10
}

# ----------------------------------------------------------------------------- shared

proc noise::start {dir} {
    variable root
    file mkdir $dir
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set init [file join $root build spice]
        if {![file isfile [file join $init .spiceinit]]} {
            return -code error "SPICE_USERINIT_DIR is not set and build/spice/.spiceinit is missing (make spiceinit)"
        }
        set ::env(SPICE_USERINIT_DIR) $init
    }
}

proc noise::rail {bit} { return [expr {$bit ? "vdd" : "0"}] }

proc noise::includes {header netlist blocks} {
    variable root
    set text ".include \"[file normalize $header]\"\n.include \"[file normalize $netlist]\"\n"
    foreach block $blocks { append text ".include \"[file join $root spice $block.sp]\"\n" }
    return $text
}

# Runs DIR/NAME.sp holding TEXT; returns the values that its echo lines wrote (the text of
# DIR/NAME.val, "" for a deck with no echo line); the run's processor time is added to the variable
# named by CPUVAR in the caller. Every `echo` line of the deck's control section is redirected
# (`>> NAME.val`) into that file of its own: the log holds ngspice's standard output and error in
# one file, the output buffered and the error not, so a note on the error stream (gmin stepping of
# an operating point) lands at the output buffer's boundary, inside an echoed line
# (docs/failures/noise-echo-split.md). The file is removed before the run (the lines append), and
# a deck with echo lines that leaves no file fails.
proc noise::run {dir name text cpuvar} {
    upvar 1 $cpuvar cpu
    set text [noise::redirect_echoes $text $name.val]
    set val [file join $dir $name.val]
    file delete -force $val
    deck::spit [file join $dir $name.sp] $text
    deck::ngspice $dir $name.sp
    set cpu [expr {$cpu + [deck::cpu_seconds $name.sp]}]
    if {![regexp -line {^echo } $text]} { return "" }
    if {![file readable $val]} { return -code error "noise: [file join $dir $name.sp] wrote no values file $name.val" }
    return [deck::slurp $val]
}

# TEXT with every line that starts with `echo ` (and has no redirection of its own) ending in
# `>> FILE`.
proc noise::redirect_echoes {text file} {
    set out {}
    foreach line [split $text \n] {
        if {[string match "echo *" $line] && ![string match "*>*" $line]} { set line "[string trimright $line] >> $file" }
        lappend out $line
    }
    return [join $out \n]
}

# A noise spectrum written by `wrdata FILE onoise_spectrum` (frequency and density per root
# hertz, one row a frequency): returns {freqs psds}, the PSD squared. Fails on a missing file, a
# garbled line, a non-positive or non-finite value, or frequencies out of order.
proc noise::read_spectrum {path} {
    if {![file readable $path]} { return -code error "noise: no spectrum file $path" }
    set freqs {}
    set psds {}
    foreach line [split [string trim [deck::slurp $path]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} { continue }
        if {[llength $w] != 2 || ![measure::is_number [lindex $w 0]] || ![measure::is_number [lindex $w 1]]} {
            if {[llength $freqs] == 0 && ![measure::is_number [lindex $w 0]]} { continue }
            return -code error "noise: a garbled line in $path: $line"
        }
        lassign $w f v
        if {$f <= 0 || $v < 0} { return -code error "noise: a non-positive value in $path: $line" }
        if {[llength $freqs] > 0 && $f <= [lindex $freqs end]} { return -code error "noise: frequencies out of order in $path" }
        lappend freqs [expr {double($f)}]
        lappend psds [expr {double($v) * double($v)}]
    }
    if {[llength $freqs] < 2} { return -code error "noise: fewer than two points in $path" }
    return [list $freqs $psds]
}

# The value that an `echo NAME = $&expr` line put in a deck's values (see noise::run). Fails on
# a missing name, a value that is not a number, or a name given twice.
proc noise::echoed {log name} {
    set hits [regexp -all -line -inline "^$name = (\\S+)\\s*$" $log]
    if {[llength $hits] == 0 || ![measure::is_number [lindex $hits 1]]} {
        return -code error "noise: the log has no value for $name"
    }
    if {[llength $hits] > 2} { return -code error "noise: the log has [expr {[llength $hits] / 2}] values for $name" }
    return [expr {double([lindex $hits 1])}]
}

# ----------------------------------------------------------------------------- the ring

# The ring deck: vco with its loads as in the loop (see ring_point), vctrl from a source on the
# lpf's cp, the filter's nodes starting at vctrl. EXTRA holds more elements (the kicks), SAVES the
# vectors to write to DATA.
proc noise::ring_deck {header netlist band vctrl nint tstop tmax extra saves data} {
    set vdd [deck::header_vdd $header]
    set text "* noise: ring at band $band, vctrl $vctrl\n"
    append text [noise::includes $header $netlist {vco mmd retime}]
    append text "vdd vdd 0 {vdd}\n"
    append text "vcs vcs 0 $vctrl\nxlpf vcs vctrl 0 0 vdd 0 lpf\n"
    set bits {}
    foreach b {0 1 2} { lappend bits [noise::rail [expr {($band >> $b) & 1}]] }
    append text "xvco vctrl [join $bits] osc vdd 0 vco\n"
    append text "xbuf osc clk_out vdd 0 outbuf\ncload clk_out 0 25f\n"
    foreach b {0 1 2 3 4} { append text "xdr$b [noise::rail [expr {!(($nint >> $b) & 1)}]] ratio$b vdd 0 drvi\n" }
    append text "xmmd osc ratio0 ratio1 ratio2 ratio3 ratio4 div vdd 0 mmd\n"
    append text "xret osc div phi0 phi1 vdd 0 retime\n"
    append text $extra
    # uic: the divider's dynamic nodes have no DC operating point; the ring starts from osc low,
    # the filter from vctrl (vdd named: a capacitor starts with the difference of its nodes).
    append text ".ic v(vdd)=$vdd v(osc)=0 v(vctrl)=$vctrl v(xlpf.nz)=$vctrl\n"
    append text ".options method=trap klu\n"
    append text ".tran [format %.4g [expr {$tmax / 2}]] [format %.6g $tstop] 0 [format %.4g $tmax] uic\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append text "save [join $saves]\nrun\nwrdata $data [join $saves]\n.endc\n.end\n"
    return $text
}

# The ring's frequency (Hz) over the rising crossings of osc from 1 ns on.
proc noise::ring_frequency {header netlist dir band vctrl nint fest cpuvar} {
    upvar 1 $cpuvar cpu
    variable steps_per_period
    set periods 12
    set tstop [expr {1.0e-9 + ($periods + 1.5) / (0.8 * $fest)}]
    set tmax [expr {1.0 / ($steps_per_period * $fest)}]
    set name ring_b${band}_[format %.5f $vctrl]
    set text [noise::ring_deck $header $netlist $band $vctrl $nint $tstop $tmax "" {v(osc)} $name.dat]
    noise::run $dir $name $text cpu
    set wave [measure::read_wrdata [file join $dir $name.dat]]
    set vdd [deck::header_vdd $header]
    set edges {}
    foreach t [measure::crossings [dict get $wave time] [dict get $wave v(osc)] [expr {$vdd / 2}] rise] {
        if {$t >= 1.0e-9} { lappend edges $t }
    }
    if {[llength $edges] < 6} { return -code error "noise: the ring at band $band, vctrl $vctrl V gave [llength $edges] edges after 1 ns" }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

proc noise::ring_point {header netlist dir nint ftarget {band ""} {vctrl ""}} {
    noise::start $dir
    set cpu 0.0
    set vc_mid ""
    if {$band eq ""} {
        set w [pump_window_detail $header $netlist $noise::root [file join $dir window]]
        set vc_mid [dict get $w vc_mid]
        # Band search as the loop's: from band 4 outward until the channel is passed, the nearer.
        set fmid [dict create]
        set b 4
        dict set fmid $b [noise::ring_frequency $header $netlist $dir $b $vc_mid $nint $ftarget cpu]
        set step [expr {[dict get $fmid $b] < $ftarget ? 1 : -1}]
        while {1} {
            set next [expr {$b + $step}]
            if {$next < 0 || $next > 7} { break }
            if {$step > 0 && [dict get $fmid $b] >= $ftarget} { break }
            if {$step < 0 && [dict get $fmid $b] <= $ftarget} { break }
            set b $next
            dict set fmid $b [noise::ring_frequency $header $netlist $dir $b $vc_mid $nint $ftarget cpu]
        }
        set best ""
        dict for {b f} $fmid {
            if {$best eq "" || abs($f - $ftarget) < abs([lindex $best 1] - $ftarget)} { set best [list $b $f] }
        }
        lassign $best band f0
        set v0 $vc_mid
        set vctrl [expr {$vc_mid + ($f0 < $ftarget ? 0.03 : -0.03)}]
    } else {
        if {![string is integer -strict $band] || $band < 0 || $band > 7} { return -code error "noise: band must be 0 to 7, not '$band'" }
        if {![measure::is_number $vctrl]} { return -code error "noise: vctrl is not a number: '$vctrl'" }
        set v0 [expr {$vctrl - 0.02}]
        set f0 [noise::ring_frequency $header $netlist $dir $band $v0 $nint $ftarget cpu]
    }
    # Secant search for ftarget, to 5e-4.
    set f1 [noise::ring_frequency $header $netlist $dir $band $vctrl $nint $ftarget cpu]
    for {set i 0} {$i < 6 && abs($f1 - $ftarget) / $ftarget >= 5e-4} {incr i} {
        if {$f1 == $f0} { return -code error "noise: the ring's frequency does not move with vctrl in band $band" }
        set v2 [expr {$vctrl + ($ftarget - $f1) * ($vctrl - $v0) / ($f1 - $f0)}]
        set v0 $vctrl; set f0 $f1; set vctrl [format %.5f $v2]
        set f1 [noise::ring_frequency $header $netlist $dir $band $vctrl $nint $ftarget cpu]
    }
    if {abs($f1 - $ftarget) / $ftarget >= 5e-4} { return -code error "noise: no control voltage within 5e-4 of $ftarget Hz in band $band after six steps" }
    set kv [expr {($f1 - $f0) / ($vctrl - $v0)}]
    return [dict create band $band vctrl $vctrl f_hz $f1 kv_hz_per_v $kv vc_mid $vc_mid cpu_s $cpu]
}

# The delay of later edges caused by each kick. EDGES: osc's rising crossings (ascending);
# KICKS: the kick times (ascending, at least four periods apart). For kick k, the edges from 1.5
# periods after the previous kick (or the first edge) to a twentieth of a period before the kick
# (a kick a few ps wide moves no edge before that), and from 1.5 periods after the kick to the
# next kick (or the last edge; in the ring's transient the second edge after a kick has settled
# to within the divider's load pattern, about 20 fs), are fitted by one line of edge index with two intercepts: the
# difference of the intercepts is the delay dt (positive: later edges come later). The phase is
# the kick's place in the cycle of the line before it: frac((t_kick - c_before) / T), 0 at an
# unperturbed rising crossing.
# Returns a dict: phase dt (lists, one a kick), period (s), fit_rms (s). Fails on fewer than
# two edges on either side of a kick, edges out of order, or kicks outside the edges.
proc noise::kick_shifts {edges kicks} {
    set edges [measure::need_ascending edges $edges]
    set kicks [measure::need_ascending kicks $kicks]
    set n [llength $edges]
    if {$n < 8} { return -code error "noise: kick_shifts needs at least 8 edges, got $n" }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ($n - 1)}]
    set phases {}
    set dts {}
    set sq 0.0
    set count 0
    set nk [llength $kicks]
    for {set k 0} {$k < $nk} {incr k} {
        set tk [lindex $kicks $k]
        set a [expr {$k == 0 ? [lindex $edges 0] - 1.0 : [lindex $kicks [expr {$k - 1}]] + 1.5 * $period}]
        set b [expr {$k == $nk - 1 ? [lindex $edges end] + 1.0 : [lindex $kicks [expr {$k + 1}]]}]
        set before {}; set after {}
        for {set i 0} {$i < $n} {incr i} {
            set t [lindex $edges $i]
            if {$t >= $a && $t < $tk - 0.05 * $period} { lappend before [list $i $t] }
            if {$t >= $tk + 1.5 * $period && $t < $b} { lappend after [list $i $t] }
        }
        if {[llength $before] < 2 || [llength $after] < 2} {
            return -code error "noise: kick [expr {$k + 1}] at $tk s has [llength $before] edges before it and [llength $after] after it (two or more each needed)"
        }
        # Least squares: t = c_b + p i (before), t = c_a + p i (after).
        set sets [list $before $after]
        set mi {}; set mt {}
        foreach s $sets {
            set si 0.0; set st 0.0
            foreach e $s { lassign $e i t; set si [expr {$si + $i}]; set st [expr {$st + $t}] }
            lappend mi [expr {$si / [llength $s]}]; lappend mt [expr {$st / [llength $s]}]
        }
        set num 0.0; set den 0.0
        foreach s $sets m_i $mi m_t $mt {
            foreach e $s {
                lassign $e i t
                set num [expr {$num + ($i - $m_i) * ($t - $m_t)}]
                set den [expr {$den + ($i - $m_i) * ($i - $m_i)}]
            }
        }
        if {$den <= 0} { return -code error "noise: kick [expr {$k + 1}]: the edges do not fix a period" }
        set p [expr {$num / $den}]
        set cb [expr {[lindex $mt 0] - $p * [lindex $mi 0]}]
        set ca [expr {[lindex $mt 1] - $p * [lindex $mi 1]}]
        foreach s $sets c [list $cb $ca] {
            foreach e $s { lassign $e i t; set sq [expr {$sq + ($t - $c - $p * $i) ** 2}]; incr count }
        }
        lappend dts [expr {$ca - $cb}]
        set x [expr {($tk - $cb) / $p}]
        lappend phases [expr {$x - floor($x)}]
    }
    return [dict create phase $phases dt $dts period $period fit_rms [expr {sqrt($sq / $count)}]]
}

# The rising crossings RISES of osc less the pulses that a kick makes: a rising crossing whose next
# falling crossing (of FALLS) comes less than a quarter of the period T later, within a quarter
# period after a kick of KICKS (the kick's 2 ps triangle lifts osc through vdd/2 when it lands
# while osc is low: seen in the tt noise estimate of the whole run W9, 2026-12-21, a crossing at
# 26129.7 ps, 0.5 ps before its kick, that fell again 127.5 ps later, which read kick 22 one
# period off: -248 ps). Returns {edges glitches}: the ring's own rising edges, and the dropped
# crossings. A pulse that narrow with no kick before it is not the ring's either, and fails.
proc noise::kick_glitches {rises falls kicks T} {
    set rises [measure::need_ascending rises $rises]
    set falls [measure::need_ascending falls $falls]
    set kicks [measure::need_ascending kicks $kicks]
    if {![measure::is_number $T] || $T <= 0} { return -code error "noise: kick_glitches needs a period, not '$T'" }
    set edges {}; set glitches {}
    set j 0
    set nf [llength $falls]
    foreach r $rises {
        while {$j < $nf && [lindex $falls $j] <= $r} { incr j }
        if {$j < $nf && [lindex $falls $j] - $r < 0.25 * $T} {
            set at ""
            foreach tk $kicks { if {$r >= $tk - 0.05 * $T && $r <= $tk + 0.25 * $T} { set at $tk; break } }
            if {$at eq ""} {
                return -code error "noise: a pulse of osc through vdd/2 at $r s, [format %.1f [expr {([lindex $falls $j] - $r) * 1e12}]] ps wide, with no kick before it: not an edge of the ring"
            }
            lappend glitches $r
        } else {
            lappend edges $r
        }
    }
    return [list $edges $glitches]
}

# Each kick's shift (DTS, s) against the period T: a 1 fC kick moves the ring's phase by a few
# picoseconds; one of a quarter period or more is a slipped or an extra edge, and fails, named.
proc noise::check_shifts {dts T} {
    set k 0
    foreach d $dts {
        incr k
        if {![measure::is_number $d]} { return -code error "noise: kick $k's shift is not a number: '$d'" }
        if {abs($d) >= 0.25 * $T} {
            return -code error "noise: kick $k's shift [format %.1f [expr {$d * 1e12}]] ps is a quarter period or more ([format %.1f [expr {$T * 1e12}]] ps): a slipped or an extra edge, not a kick's response"
        }
    }
    return $k
}

proc noise::isf {header netlist dir band vctrl nint fring {nkicks 36} {dq 1e-15}} {
    noise::start $dir
    variable steps_per_period
    if {![string is integer -strict $nkicks] || $nkicks < 20 || $nkicks > 50} { return -code error "noise: the kicks must number 20 to 50, not $nkicks" }
    if {![measure::is_number $fring] || $fring < 1e9 || $fring > 20e9} { return -code error "noise: the ring's frequency is not a ring's: '$fring'" }
    set cpu 0.0
    set vdd [deck::header_vdd $header]
    set T [expr {1.0 / $fring}]
    set tmax [expr {$T / $steps_per_period}]
    # Start-up 3 ns; the bias period 3 ns + 2 T onward; kicks from 3 ns + 4 T, 4 + 1/n periods apart.
    set t_bias [expr {3e-9 + 2 * $T}]
    set t_k0 [expr {3e-9 + 4 * $T}]
    set spacing [expr {(4.0 + 1.0 / $nkicks) * $T}]
    set width 2e-12
    set peak [expr {2.0 * $dq / $width}]
    set pwl {0 0}
    set kicks {}
    for {set k 0} {$k < $nkicks} {incr k} {
        set tk [expr {$t_k0 + $k * $spacing}]
        lappend kicks $tk
        lappend pwl [format %.6e [expr {$tk - $width / 2}]] 0 [format %.6e $tk] [format %.6e $peak] [format %.6e [expr {$tk + $width / 2}]] 0
    }
    set tstop [expr {$t_k0 + $nkicks * $spacing + 4 * $T}]
    # The kick: a current into osc (a source from ground to osc pushes its current into osc).
    set extra "ikick 0 osc pwl([join $pwl])\n"
    set saves {v(osc) v(xvco.n3) v(vctrl) v(xvco.vbp)}
    set text [noise::ring_deck $header $netlist $band $vctrl $nint $tstop $tmax $extra $saves isf.dat]
    noise::run $dir isf $text cpu
    set r [noise::isf_from_wave [file join $dir isf.dat] $vdd $T $tstop $kicks $dq $t_bias $t_k0]
    return [dict merge $r [dict create tmax $tmax sim_ns [expr {$tstop * 1e9}] cpu_s $cpu]]
}

# The ISF and the cycle's bias points from the kick transient's data (see isf).
proc noise::isf_from_wave {data vdd T tstop kicks dq t_bias t_k0} {
    set wave [measure::read_wrdata $data]
    set times [dict get $wave time]
    if {[lindex $times end] < 0.999 * $tstop} { return -code error "noise: the kick transient ended at [lindex $times end] s of $tstop s" }
    set rises {}
    foreach t [measure::crossings $times [dict get $wave v(osc)] [expr {$vdd / 2}] rise] {
        if {$t >= 3e-9} { lappend rises $t }
    }
    set falls [measure::crossings $times [dict get $wave v(osc)] [expr {$vdd / 2}] fall]
    # a kick that lands while osc is low can lift it through vdd/2 for a fraction of a period (127.5
    # ps in W9): that pulse is not an edge of the ring (noise::kick_glitches)
    lassign [noise::kick_glitches $rises $falls $kicks $T] edges glitches
    set r [noise::kick_shifts $edges $kicks]
    noise::check_shifts [dict get $r dt] $T
    set h {}
    foreach d [dict get $r dt] { lappend h [expr {-$d / $dq}] }
    # The cycle's bias points: 36 phases of the first unkicked period after t_bias.
    set e0 ""
    foreach t $edges { if {$t >= $t_bias} { set e0 $t; break } }
    if {$e0 eq "" || $e0 + $T > $t_k0} { return -code error "noise: no whole unkicked period before the kicks" }
    set bias {}
    set np 36
    for {set i 0} {$i < $np} {incr i} {
        set t [expr {$e0 + $i * $T / $np}]
        set row [list [expr {double($i) / $np}]]
        foreach v {v(xvco.n3) v(osc) v(vctrl) v(xvco.vbp)} { lappend row [deck::sample_at $times [dict get $wave $v] $t] }
        lappend bias $row
    }
    return [dict create f0 [expr {1.0 / [dict get $r period]}] phase [dict get $r phase] dt [dict get $r dt] \
        h $h dq $dq fit_rms [dict get $r fit_rms] bias $bias]
}

# The control lines of a .noise: `noise v(OUT) SRC dec N fmin fmax`, then its spectrum written to
# FILE. A noise analysis leaves two plots, the density and then the totals, which is current:
# `setplot previous` selects the density (a totals plot would give one row, which read_spectrum
# refuses). INDEX, the analysis's place in its deck, is kept for the deck's reader.
proc noise::noise_cmd {out src fmin fmax index file} {
    variable per_decade
    return "* noise analysis $index\nnoise v($out) $src dec $per_decade $fmin $fmax\nsetplot previous\nwrdata $file onoise_spectrum"
}

proc noise::stage {header netlist dir bias {fmin 1e3} {fmax 1e9}} {
    noise::start $dir
    set cpu 0.0
    set text "* noise: vco_stage at the cycle's bias points\n"
    append text [noise::includes $header $netlist {}]
    append text "vdd vdd 0 {vdd}\nvin in 0 dc 0 ac 1\nvout out 0 dc 0\nvc vctrl 0 dc 0\nvb vbp 0 dc 0\n"
    append text "xs in out vctrl vbp vdd 0 vco_stage\n"
    # The current that the stage drives into its output node (out): i(vout), read as a voltage.
    append text "hs sense 0 vout 1\n"
    append text ".options sparse\n.control\nset wr_singlescale\n"
    set i 0
    foreach row $bias {
        lassign $row ph vin vout vc vb
        append text "alter vin dc = $vin\nalter vout dc = $vout\nalter vc dc = $vc\nalter vb dc = $vb\n"
        append text "op\necho i_$i = \$&i(vout)\n"
        append text "alter vc dc = [expr {$vc + 1e-3}]\nop\necho ic_$i = \$&i(vout)\nalter vc dc = $vc\n"
        append text "alter vb dc = [expr {$vb + 1e-3}]\nop\necho ib_$i = \$&i(vout)\nalter vb dc = $vb\n"
        append text "[noise::noise_cmd sense vin $fmin $fmax $i stage_$i.nsd]\n"
        incr i
    }
    append text ".endc\n.end\n"
    set log [noise::run $dir stage $text cpu]
    set psd {}; set gc {}; set gp {}; set cur {}
    for {set j 0} {$j < $i} {incr j} {
        lassign [noise::read_spectrum [file join $dir stage_$j.nsd]] freq p
        lappend psd $p
        set i0 [noise::echoed $log i_$j]
        lappend cur $i0
        lappend gc [expr {([noise::echoed $log ic_$j] - $i0) / 1e-3}]
        lappend gp [expr {([noise::echoed $log ib_$j] - $i0) / 1e-3}]
    }
    return [dict create freq $freq psd $psd i $cur gc $gc gp $gp cpu_s $cpu]
}

# The devices of the .subckt CELL in the netlist: {ports devices}, devices a list of
# {name d g s b tail}, names lower case, every instance as the netlist draws it (a device drawn as
# parallel instances is that many devices). With STRICT (the stage measurement's use) the cell
# must hold nothing that the measurement would leave out or misread: every element line is a
# device (four nodes, a model, l= and nfin=) or a capacitor (noiseless), no name twice, no
# continuation line; anything else fails.
proc noise::cell_devices {netlist cell {strict 0}} {
    set text [string tolower [deck::slurp $netlist]]
    if {![regexp -indices "(^|\n)\\.subckt\\s+$cell\\s\[^\n\]*" $text head]} { return -code error "noise: no .subckt $cell in $netlist" }
    set ports [lrange [regexp -all -inline {\S+} [string range $text {*}$head]] 2 end]
    set from [lindex $head 1]
    set to [string first "\n.ends" $text $from]
    if {$to < 0} { return -code error "noise: .subckt $cell in $netlist has no .ends" }
    set out {}
    set seen {}
    foreach line [lrange [split [string range $text $from $to] \n] 1 end] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0 || [string index [lindex $w 0] 0] eq "*"} { continue }
        set kind [string index [lindex $w 0] 0]
        if {$kind eq "n" && [llength $w] >= 6} {
            if {$strict && ([lsearch -exact $seen [lindex $w 0]] >= 0
                    || ![regexp {(^| )l=\S+} [join [lrange $w 6 end]]] || ![regexp {(^| )nfin=[0-9]+( |$)} [join [lrange $w 6 end]]])} {
                return -code error "noise: .subckt $cell in $netlist: a device given twice or without l= and nfin=: $line"
            }
            lappend seen [lindex $w 0]
            lappend out [list [lindex $w 0] {*}[lrange $w 1 4] [join [lrange $w 5 end]]]
        } elseif {$strict && !($kind eq "c" && [llength $w] >= 4)} {
            return -code error "noise: .subckt $cell in $netlist holds a line that the stage measurement does not take: $line"
        }
    }
    if {[llength $out] == 0} { return -code error "noise: .subckt $cell in $netlist holds no device" }
    return [list $ports $out]
}

# The parallel sets among DEVICES (as cell_devices gives them): instances on the same four nodes
# with the same model and length are one device drawn as several; each device's set is named by
# its first instance. Returns one name a device, in order.
proc noise::parallel_sets {devices} {
    set key2name [dict create]
    set out {}
    foreach d $devices {
        lassign $d name dn gn sn bn tail
        set w [regexp -all -inline {\S+} $tail]
        set l ""
        regexp {(?:^| )l=(\S+)} $tail -> l
        set key [list $dn $gn $sn $bn [lindex $w 0] $l]
        if {![dict exists $key2name $key]} { dict set key2name $key $name }
        lappend out [dict get $key2name $key]
    }
    return $out
}

# The stage's noise device by device, at each bias point: each device's own drain current noise
# at its terminal voltages there, and the transfer of a current between its drain and source into
# the stage's output (an AC run at 1 kHz), so that model/noise.py can take each device's flicker
# as one coherent source through the cycle (noise of different devices is independent; the noise
# of one device keeps its sign). The stage is vco_stage's devices, copied from the netlist
# instance by instance (noise::cell_devices, strict), its ports held as in noise::stage. Keys:
# names, sets (noise::parallel_sets), ids (A, drain to source, one list a point), t (one list a
# point), freq, psd (a list a point of a list a device, A^2/Hz), cpu_s.
proc noise::stage_devices {header netlist dir bias {fmin 1e3} {fmax 1e9}} {
    noise::start $dir
    set cpu 0.0
    lassign [noise::cell_devices $netlist vco_stage 1] ports devices
    if {$ports ne {in out vctrl vbp vdd vss}} { return -code error "noise: vco_stage's ports are not in out vctrl vbp vdd vss: $ports" }
    set map {in in out out vctrl vctrl vbp vbp vdd vdd vss 0}
    proc node_of {map n} { return [expr {[dict exists $map $n] ? [dict get $map $n] : "x_$n"}] }
    set inner {}
    set text "* noise: vco_stage, device by device\n[noise::includes $header $netlist {}]"
    append text "vdd vdd 0 {vdd}\nvin in 0 dc 0\nvout out 0 dc 0\nvc vctrl 0 dc 0\nvb vbp 0 dc 0\nhs sense 0 vout 1\n"
    foreach d $devices {
        lassign $d name dn gn sn bn tail
        set nodes {}
        foreach n [list $dn $gn $sn $bn] {
            set m [node_of $map $n]
            lappend nodes $m
            if {[string match x_* $m] && [lsearch -exact $inner $m] < 0} { lappend inner $m }
        }
        append text "$name [join $nodes] $tail\n"
        append text "i$name [lindex $nodes 0] [lindex $nodes 2] dc 0 ac 0\n"
    }
    append text ".options sparse\n.control\n"
    set i 0
    foreach row $bias {
        lassign $row ph vin vout vc vb
        append text "alter vin dc = $vin\nalter vout dc = $vout\nalter vc dc = $vc\nalter vb dc = $vb\nop\n"
        foreach m $inner { append text "echo v_${i}_$m = \$&v($m)\n" }
        foreach d $devices {
            set name [lindex $d 0]
            append text "alter i$name acmag = 1\nac lin 1 1k 1k\nlet t_v = real(v(sense))\necho t_${i}_$name = \$&t_v\nalter i$name acmag = 0\n"
        }
        incr i
    }
    append text ".endc\n.end\n"
    set log [noise::run $dir stage_dev_t $text cpu]
    # Each device alone at its terminal voltages, its drain current sensed.
    set text "* noise: vco_stage's devices alone at their bias points\n[noise::includes $header $netlist {}]"
    append text "vdd vdd 0 {vdd}\n"
    foreach d $devices {
        lassign $d name dn gn sn bn tail
        append text "vd_$name d_$name 0 dc 0\nvg_$name g_$name 0 dc 0 ac 1\nvs_$name s_$name 0 dc 0\nvb_$name b_$name 0 dc 0\n"
        append text "$name d_$name g_$name s_$name b_$name $tail\nh_$name o_$name 0 vd_$name 1\n"
    }
    append text ".options sparse\n.control\nset wr_singlescale\n"
    set volts {}
    set i 0
    foreach row $bias {
        lassign $row ph vin vout vc vb
        set v [dict create in $vin out $vout vctrl $vc vbp $vb vdd [deck::header_vdd $header] 0 0]
        foreach m $inner { dict set v $m [noise::echoed $log v_${i}_$m] }
        lappend volts $v
        foreach d $devices {
            lassign $d name dn gn sn bn tail
            foreach t {d g s b} n [list $dn $gn $sn $bn] {
                append text "alter v${t}_$name dc = [dict get $v [node_of $map $n]]\n"
            }
        }
        append text "op\n"
        # i(vd) is the current that leaves the device at its drain, minus its drain-to-source
        # current (echoed before the noise analyses, which leave another plot current).
        foreach d $devices { append text "echo id_${i}_[lindex $d 0] = \$&i(vd_[lindex $d 0])\n" }
        set k 0
        foreach d $devices {
            set name [lindex $d 0]
            append text "[noise::noise_cmd o_$name vg_$name $fmin $fmax [incr k] dev_${i}_$name.nsd]\n"
        }
        incr i
    }
    append text ".endc\n.end\n"
    set log2 [noise::run $dir stage_dev_n $text cpu]
    set names [lmap d $devices {lindex $d 0}]
    set ts {}; set ids {}; set psd {}
    for {set j 0} {$j < $i} {incr j} {
        set trow {}; set irow {}; set prow {}
        foreach name $names {
            lappend trow [noise::echoed $log t_${j}_$name]
            lappend irow [expr {-[noise::echoed $log2 id_${j}_$name]}]
            lassign [noise::read_spectrum [file join $dir dev_${j}_$name.nsd]] freq p
            lappend prow $p
        }
        lappend ts $trow; lappend ids $irow; lappend psd $prow
    }
    return [dict create names $names sets [noise::parallel_sets $devices] t $ts ids $ids freq $freq psd $psd cpu_s $cpu]
}

proc noise::replica {header netlist dir vctrl {fmin 1e3} {fmax 1e9}} {
    noise::start $dir
    set cpu 0.0
    set text "* noise: vco_bias, vctrl held\n"
    append text [noise::includes $header $netlist {}]
    append text "vdd vdd 0 {vdd}\nvc vctrl 0 dc $vctrl ac 1\nxb vctrl vbp vdd 0 vco_bias\n"
    append text ".options sparse\n.control\nset wr_singlescale\nop\necho vbp_0 = \$&v(vbp)\n"
    append text "alter vc dc = [expr {$vctrl + 1e-3}]\nop\necho vbp_1 = \$&v(vbp)\nalter vc dc = $vctrl\n"
    append text "[noise::noise_cmd vbp vc $fmin $fmax 0 replica.nsd]\n.endc\n.end\n"
    set log [noise::run $dir replica $text cpu]
    lassign [noise::read_spectrum [file join $dir replica.nsd]] freq psd
    set d [expr {([noise::echoed $log vbp_1] - [noise::echoed $log vbp_0]) / 1e-3}]
    return [dict create freq $freq psd $psd vbp [noise::echoed $log vbp_0] dvbp_dvc $d cpu_s $cpu]
}

proc noise::filter {header netlist dir vctrl {fmin 1e3} {fmax 1e9}} {
    noise::start $dir
    set cpu 0.0
    set text "* noise: lpf, cp fed by a current source\n"
    append text [noise::includes $header $netlist {}]
    append text "vdd vdd 0 {vdd}\nvs src 0 dc $vctrl ac 1\nrfeed src cp 1g noisy=0\n"
    append text "xl cp vctrl 0 0 vdd 0 lpf\n"
    # The operating point from a guess near it: from all nodes at 0 V the first Newton step meets
    # a singular matrix at the thermal node of the hold header's FinFET (off, no power).
    append text ".nodeset v(cp)=$vctrl v(vctrl)=$vctrl v(xl.nz)=$vctrl v(xl.pu)=$vctrl v(xl.pd)=$vctrl v(xl.nf)=$vctrl v(xl.holdb)=[deck::header_vdd $header] v(xl.fastb)=[deck::header_vdd $header]\n"
    append text ".options sparse\n.control\nset wr_singlescale\n"
    append text "[noise::noise_cmd vctrl vs $fmin $fmax 0 filter.nsd]\n.endc\n.end\n"
    noise::run $dir filter $text cpu
    lassign [noise::read_spectrum [file join $dir filter.nsd]] freq psd
    return [dict create freq $freq psd $psd cpu_s $cpu]
}

# The pump's codes of icode as rails.
proc noise::icode_rails {icode} {
    if {![string is integer -strict $icode] || $icode < 0 || $icode > 15} { return -code error "noise: icode must be 0 to 15, not '$icode'" }
    set r {}
    foreach b {0 1 2 3} { lappend r [noise::rail [expr {($icode >> $b) & 1}]] }
    return $r
}

# The model and sizes of device NAME (Nd5, ...) in the .subckt CELL of the netlist, as an
# instance's tail: "pmos_lvt l=80n nfin=2". The benches copy a cell's device from its netlist,
# never from a number of their own, so a change of the cell moves the measurement.
proc noise::cell_device {netlist cell name} {
    set text [string tolower [deck::slurp $netlist]]
    if {![regexp -indices "(^|\n)\\.subckt\\s+$cell\\s" $text head]} { return -code error "noise: no .subckt $cell in $netlist" }
    set from [lindex $head 1]
    set to [string first "\n.ends" $text $from]
    foreach line [split [string range $text $from $to] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq [string tolower $name] && [llength $w] >= 6} { return [join [lrange $w 5 end]] }
    }
    return -code error "noise: no device $name in .subckt $cell of $netlist"
}

# The nodes {d g s b} of device NAME in the .subckt CELL, as the cell names them.
proc noise::cell_nodes {netlist cell name} {
    lassign [noise::cell_devices $netlist $cell] ports devices
    foreach d $devices {
        if {[lindex $d 0] eq [string tolower $name]} { return [lrange $d 1 4] }
    }
    return -code error "noise: no device $name in .subckt $cell of $netlist"
}

# The per-band pump-current codes, from the one table (rtl/icode_table.svh).
proc noise::icode_table {} {
    variable root
    set text [deck::slurp [file join $root rtl icode_table.svh]]
    if {![regexp -line {ICODE_TABLE\s*\[0:7\]\s*=\s*'\{([^\}]*)\}} $text -> body]} { return -code error "noise: rtl/icode_table.svh has no ICODE_TABLE line" }
    set codes [regexp -all -inline {4'd(\d+)} $body]
    set out {}
    foreach {all c} $codes { lappend out $c }
    if {[llength $out] != 8} { return -code error "noise: rtl/icode_table.svh holds [llength $out] codes, not 8" }
    return $out
}

# The reset delay of CELL (pfd) as its chain of static stages, from node FROM (dn) to node TO
# (nad), traced in the netlist: at each node the stage is the one pmos (source and body on vdd) and
# the one nmos (source and body on vss) whose gates are on the node and whose drains share the next
# node; the stage's loads are the devices whose gate is on that next node and whose drain, source
# and body all sit on the rails (the MOS gate loads). Returns a list of stages, each a dict: in
# out (the cell's nodes), devices (a list of {name d g s b tail}: the pmos, the nmos, then the
# loads, as the netlist draws them). Fails on a node with no such stage or more than one, a
# chain that returns to a node, or one that does not reach TO.
proc noise::delay_chain {netlist cell from to} {
    lassign [noise::cell_devices $netlist $cell] ports devices
    set rails {vdd vss}
    set chain {}
    set node [string tolower $from]
    set to [string tolower $to]
    set seen [list $node]
    while {$node ne $to} {
        set ps {}; set ns {}
        foreach d $devices {
            lassign $d name dd g s b tail
            if {$g ne $node || $dd in $rails || $dd eq $node} { continue }
            if {[string match pmos* $tail] && $s eq "vdd" && $b eq "vdd"} { lappend ps $d }
            if {[string match nmos* $tail] && $s eq "vss" && $b eq "vss"} { lappend ns $d }
        }
        if {[llength $ps] != 1 || [llength $ns] != 1 || [lindex $ps 0 1] ne [lindex $ns 0 1]} {
            return -code error "noise: the reset delay of $cell has no single static stage on node $node ([llength $ps] pmos, [llength $ns] nmos)"
        }
        set out [lindex $ps 0 1]
        if {$out in $seen} { return -code error "noise: the reset delay of $cell returns to node $out" }
        lappend seen $out
        set loads {}
        foreach d $devices {
            lassign $d name dd g s b tail
            if {$g eq $out && $dd in $rails && $s in $rails && $b in $rails} { lappend loads $d }
        }
        lappend chain [dict create in $node out $out devices [concat $ps $ns $loads]]
        set node $out
        if {[llength $chain] > [llength $devices]} { return -code error "noise: the reset delay of $cell does not reach $to" }
    }
    if {![llength $chain]} { return -code error "noise: the reset delay of $cell is empty ($from is $to)" }
    return $chain
}

# A chain stage's devices as deck lines: the cell's node IN becomes in, OUT out, vdd vdd, vss 0.
proc noise::stage_lines {stage} {
    set map [dict create [dict get $stage in] in [dict get $stage out] out vdd vdd vss 0]
    set lines {}
    foreach d [dict get $stage devices] {
        lassign $d name dd g s b tail
        set nodes {}
        foreach n [list $dd $g $s $b] {
            if {![dict exists $map $n]} { return -code error "noise: device $name of the reset delay has node $n off its stage" }
            lappend nodes [dict get $map $n]
        }
        lappend lines "$name [join $nodes] $tail"
    }
    return [join $lines \n]
}

proc noise::pump {header netlist dir vcp icode {fmin 1e3} {fmax 1e9}} {
    noise::start $dir
    set cpu 0.0
    set vdd [deck::header_vdd $header]
    set half [expr {$vdd / 2}]
    set ic [noise::icode_rails $icode]
    # The bias's operating point.
    set text "* noise: bias operating point, icode $icode\n[noise::includes $header $netlist {}]"
    append text "vdd vdd 0 {vdd}\nxbias [join $ic] vbn vbp vbd vdd 0 bias\n"
    append text ".control\nop\necho vbn = \$&v(vbn)\necho vbp = \$&v(vbp)\necho vbd = \$&v(vbd)\n.endc\n.end\n"
    set log [noise::run $dir pump_op $text cpu]
    foreach n {vbn vbp vbd} { set bv($n) [noise::echoed $log $n] }

    # The sources' own devices, their gates held: units (cp sensed by vdn), up (by vup).
    set text "* noise: the pump's sources at their on-state, gates held\n[noise::includes $header $netlist {}]"
    append text "vdd vdd 0 {vdd}\nvgn gn 0 dc $bv(vbn) ac 1\nvgp gp 0 dc $bv(vbp)\n"
    append text "vdn cpd 0 dc $vcp\nvup cpu 0 dc $vcp\n"
    for {set i 0} {$i < 16} {incr i} { append text "xu$i vdd vdd vdd gn cpd vdd 0 dac_unit\n" }
    append text "xup 0 gp cpu vdd 0 up_src\n"
    append text "hdn sdn 0 vdn 1\nhup sup 0 vup 1\n"
    # The units' k inverters start at their answer (kb = 0 with k = vdd): from 0 V on every node
    # the first Newton step met a singular matrix there at ss (docs/failures/noise-op-thermal-node.md).
    set ns {}
    for {set i 0} {$i < 16} {incr i} { lappend ns "v(xu$i.kb)=0" }
    append text ".nodeset [join $ns]\n"
    append text ".options sparse\n.control\nset wr_singlescale\nop\n"
    append text "echo idn = \$&i(vdn)\necho iup = \$&i(vup)\n"
    set j 0
    foreach s {sdn sup} {
        append text "[noise::noise_cmd $s vgn $fmin $fmax $j pump_$s.nsd]\n"
        incr j
    }
    append text ".endc\n.end\n"
    set log [noise::run $dir pump_src $text cpu]
    # i(V) is the current into the source's + node from the circuit: the units sink current from
    # cp (negative), the up source pushes it in.
    set idn [expr {-[noise::echoed $log idn]}]
    set iup [noise::echoed $log iup]
    if {$idn <= 0 || $iup <= 0} { return -code error "noise: the pump's sources are not on: down $idn A, up $iup A" }
    lassign [noise::read_spectrum [file join $dir pump_sdn.nsd]] freq psd_units
    lassign [noise::read_spectrum [file join $dir pump_sup.nsd]] freq psd_up

    # The reset delay (dn to nad, the stages copied from the netlist's pfd) and the timing: one
    # comparison of pfddac gives the up pulse, the delay and each stage's transition time.
    set chain [noise::delay_chain $netlist pfd dn nad]
    set tim [noise::pfd_timing $header $netlist $dir $icode $vcp [dict create vbn $bv(vbn) vbp $bv(vbp) vbd $bv(vbd)] cpu $chain]
    set tup [dict get $tim tup]
    set tch [dict get $tim tch]
    # Each stage at its mid-transition point, as noise::edges takes the retimer's path: its input
    # at the rail it switches to after dn falls (the first stage's input falls to 0, the next one's
    # rises to vdd, and so on), its output held at vdd/2: the current that moves the node through
    # its crossing and that current's noise (the stage's devices with its MOS gate load).
    set delay_stages {}
    set rail 0
    set k 0
    foreach st $chain {
        incr k
        set name "delay_[dict get $st out]"
        set text "* noise: the reset delay's stage $k ([dict get $st in] to [dict get $st out]) at mid-transition\n[noise::includes $header $netlist {}]"
        append text "vdd vdd 0 {vdd}\nvin in 0 dc [expr {$rail eq "vdd" ? "{vdd}" : 0}] ac 1\nvout out 0 dc $half\n[noise::stage_lines $st]\nhs sense 0 vout 1\n"
        append text ".options sparse\n.control\nset wr_singlescale\nop\necho iout = \$&i(vout)\n"
        append text "[noise::noise_cmd sense vin $fmin $fmax 0 $name.nsd]\n.endc\n.end\n"
        set log [noise::run $dir $name $text cpu]
        lassign [noise::read_spectrum [file join $dir $name.nsd]] sfreq spsd
        set i [expr {abs([noise::echoed $log iout])}]
        if {$i <= 0} { return -code error "noise: the reset delay's stage $k carries no current at mid-transition" }
        lappend delay_stages [dict create name $name freq $sfreq psd $spsd i $i tr [lindex [dict get $tim tr] [expr {$k - 1}]]]
        set rail [expr {$rail eq "vdd" ? 0 : "vdd"}]
    }

    # The bias's noise moves the units' and the up source's currents together. In lock the net
    # charge is zero: 16 Iu dt = k Iu Tv + Iup Tup, so a relative change of the down units (an) and
    # of the up source (ap) moves the lock point by  d(dt) = (Iup / 16 Iu) Tup (ap - an)  (k = 0);
    # the up pulse's width (the static chain) follows no bias line. As sums of currents:
    # d(dt) = tup' / Iup * dIup - tup' / (16 Iu) * dIdn, where tup' = Iup Tup / (16 Iu): two CCVS in
    # series give that sum, in seconds.
    set ratio [expr {$iup / $idn}]
    set a [expr {$ratio * $tup / $iup}]
    set b [expr {$ratio * $tup / $idn}]
    set text "* noise: the bias cell's noise as a move of the lock point\n[noise::includes $header $netlist {}]"
    append text "vdd vdd 0 {vdd}\nxbias [join $ic] vbn vbp vbd vdd 0 bias\n"
    append text "vdn cpd 0 dc $vcp\nvup cpu 0 dc $vcp\nvac acin 0 dc 0 ac 1\nrac acin 0 1k noisy=0\n"
    for {set i 0} {$i < 16} {incr i} { append text "xu$i vdd vdd vdd vbn cpd vdd 0 dac_unit\n" }
    append text "xup 0 vbp cpu vdd 0 up_src\n"
    # The sources' own devices are noisy here too; their own noise is measured above and taken
    # out by subtraction (this output holds both).
    append text "h1 s1 0 vup [format %.6e $a]\nh2 s2 s1 vdn [format %.6e $b]\n"
    append text ".options sparse\n.control\nset wr_singlescale\n"
    append text "[noise::noise_cmd s2 vac $fmin $fmax 0 pump_bias.nsd]\n.endc\n.end\n"
    noise::run $dir pump_bias $text cpu
    lassign [noise::read_spectrum [file join $dir pump_bias.nsd]] freq psd_all
    # The sources' own share of that sum, from their own spectra above.
    set psd_bias {}
    foreach p $psd_all u $psd_units q $psd_up {
        lappend psd_bias [expr {max($p - $a * $a * $q - $b * $b * $u, 0.0)}]
    }
    return [dict create freq $freq iu [expr {$idn / 16.0}] iup $iup psd_units $psd_units \
        psd_up $psd_up delay_stages $delay_stages psd_bias $psd_bias psd_bias_all $psd_all \
        tup $tup tch $tch vbn $bv(vbn) vbp $bv(vbp) vbd $bv(vbd) cpu_s $cpu]
}

# One comparison of pfddac at k = 0: ref, phi0 and phi1 from sources through 1 kohm with 20 ps
# edges (Tv = 250 ps), t_ref - t_phi0 = 450 ps, cp held at vcp. CHAIN: the reset delay's stages
# (noise::delay_chain). Returns tup (the up pulse's width at vdd/2), tch (the delay: from the fall
# of dn, the delay's start, to its last stage's output through vdd/2) and tr (each stage's output's
# transition time, 20 % to 80 % of vdd, in the chain's order: the transition that follows dn's
# fall).
proc noise::pfd_timing {header netlist dir icode vcp bias cpuvar chain} {
    upvar 1 $cpuvar cpu
    set vdd [deck::header_vdd $header]
    set tr 3.0e-9
    set tp0 [expr {$tr - 450e-12}]
    set tp1 [expr {$tp0 + 250e-12}]
    set text "* noise: one comparison of pfddac\n[noise::includes $header $netlist {pfddac}]"
    # The bias's three gate voltages from sources at the bias cell's operating point (BIAS, a dict
    # vbn vbp vbd): the timing needs the currents they set, and the run starts from initial
    # conditions (uic) like the loop's, the PFD's flops cleared, in 3 ns before the comparison.
    append text "vdd vdd 0 {vdd}\n"
    foreach n {vbn vbp vbd} { append text "v$n $n 0 [dict get $bias $n]\n" }
    foreach {n t w} [list ref $tr 2e-9 phi0 $tp0 250e-12 phi1 $tp1 250e-12] {
        append text "v$n ${n}_s 0 pwl(0 0 [format %.4e $t] 0 [format %.4e [expr {$t + 20e-12}]] {vdd} [format %.4e [expr {$t + $w}]] {vdd} [format %.4e [expr {$t + $w + 20e-12}]] 0)\nr$n ${n}_s $n 1k\n"
    }
    set ks {}
    for {set i 0} {$i < 16} {incr i} { lappend ks 0 }
    append text "xp ref phi0 phi1 [join $ks] vbn vbp vbd cp bb vdd 0 pfddac\nvcp cp 0 $vcp\ncbb bb 0 0.5f\n"
    append text ".ic v(vdd)=$vdd v(cp)=$vcp v(xp.up)=0 v(xp.xpfd.upn)=$vdd v(xp.xpfd.q0)=0 v(xp.xpfd.q0b)=$vdd v(xp.xpfd.q1)=0 v(xp.xpfd.q1b)=$vdd\n"
    set first [dict get [lindex $chain 0] in]
    set nodes [list v(xp.up) v(xp.xpfd.$first)]
    foreach st $chain { lappend nodes v(xp.xpfd.[dict get $st out]) }
    append text ".options method=trap\n.tran 0.5p 5n 0 1p uic\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append text "wrdata pfd_timing.dat [join $nodes]\n.endc\n.end\n"
    noise::run $dir pfd_timing $text cpu
    set wave [measure::read_wrdata [file join $dir pfd_timing.dat]]
    set t [dict get $wave time]
    set half [expr {$vdd / 2}]
    set up_r [measure::crossings $t [dict get $wave v(xp.up)] $half rise]
    set up_f [measure::crossings $t [dict get $wave v(xp.up)] $half fall]
    set dn_f [measure::crossings $t [dict get $wave v(xp.xpfd.$first)] $half fall]
    set r [measure::in_window $up_r [expr {$tr - 0.1e-9}] [expr {$tr + 0.5e-9}]]
    if {[llength $r] != 1} { return -code error "noise: the up pulse did not rise once after the reference edge" }
    set f [lindex [measure::in_window $up_f [lindex $r 0] 5e-9] 0]
    set d [lindex [measure::in_window $dn_f [lindex $r 0] 5e-9] 0]
    if {$f eq "" || $d eq ""} { return -code error "noise: the up pulse or the reset delay did not end" }
    # Each stage's transition after dn's fall: the stages alternate, the first rising. Its 20 %
    # to 80 % time: the first crossing of the far level after the previous node's mid-crossing ends
    # it, the last crossing of the near level before that starts it.
    set trs {}
    set edge rise
    set prev $d
    foreach st $chain {
        set v [dict get $wave v(xp.xpfd.[dict get $st out])]
        set mid [lindex [measure::in_window [measure::crossings $t $v $half $edge] $prev 5e-9] 0]
        set lo [measure::crossings $t $v [expr {0.2 * $vdd}] $edge]
        set hi [measure::crossings $t $v [expr {0.8 * $vdd}] $edge]
        set b [lindex [measure::in_window [expr {$edge eq "rise" ? $hi : $lo}] $prev 5e-9] 0]
        set a ""
        if {$b ne ""} { set a [lindex [measure::in_window [expr {$edge eq "rise" ? $lo : $hi}] 0.0 $b] end] }
        if {$mid eq "" || $a eq "" || $b eq "" || $b <= $a} { return -code error "noise: the reset delay's node [dict get $st out] made no $edge after dn fell" }
        lappend trs [expr {$b - $a}]
        set prev $mid
        set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
    }
    return [dict create tup [expr {$f - [lindex $r 0]}] tch [expr {$prev - $d}] tr $trs]
}

# Edge sources: each a node at its mid-transition point. The blocks' switching nodes on the path
# that times the comparison: the reference buffer (drv: mid, then out) and the retimer's output
# path (retime_ff: its clocked stage qb and the output inverter q), and the divider's output
# (mmd_negff's output stage, a stack of two 1-fin pmos, with the transition time of retime_ff's
# clocked stage). For each node: .noise of the short-circuit
# current with the input of its gate at the rail it switches to and the node held at vdd/2 (the
# gate's input has switched and its output is half-way: the current that moves the node through
# its crossing, and its noise), and the node's transition time, the 20 % to 80 % time of one
# transient of the block with its loads.
proc noise::edges {header netlist dir ftarget {fmin 1e3} {fmax 1e9}} {
    noise::start $dir
    set cpu 0.0
    set vdd [deck::header_vdd $header]
    set half [expr {$vdd / 2}]
    # The transient: the reference buffer (a drv from a source through 200 ohm, 20 ps edges) and
    # the retimer clocked by a drv from a clock at ftarget, d high, loaded as in the core (phi0
    # by the PFD's flop and the logic's clock: 4 fins of gate, 0.5 fF).
    set T [expr {1.0 / $ftarget}]
    set text "* noise: edge transitions\n[noise::includes $header $netlist {retime}]"
    append text "vdd vdd 0 {vdd}\n"
    append text "vref rs 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)\nrref rs ref 200\nxrb ref refb vdd 0 drv\ncrb refb 0 1f\n"
    append text "vck cs 0 pulse(0 {vdd} [format %.4e [expr {$T / 2}]] 20p 20p [format %.4e [expr {$T / 2 - 20e-12}]] [format %.4e $T])\nxck cs clk vdd 0 drv\n"
    append text "vd d 0 pwl(0 0 0.9n 0 0.92n {vdd})\nxret clk d phi0 phi1 vdd 0 retime\ncph0 phi0 0 0.5f\ncph1 phi1 0 0.5f\n"
    # From initial conditions (uic): the TSPC flops' dynamic nodes have no DC operating point.
    append text ".ic v(vdd)=$vdd\n"
    append text ".options method=trap\n.tran 0.5p 3n 0 0.5p uic\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    set nodes {v(refb) v(xrb.mid) v(phi0) v(xret.x0.qb)}
    append text "wrdata edges.dat [join $nodes]\n.endc\n.end\n"
    noise::run $dir edges_tran $text cpu
    set wave [measure::read_wrdata [file join $dir edges.dat]]
    set t [dict get $wave time]
    set tr {}
    foreach n $nodes dir2 {rise fall rise fall} {
        set lo [measure::crossings $t [dict get $wave $n] [expr {0.2 * $vdd}] $dir2]
        set hi [measure::crossings $t [dict get $wave $n] [expr {0.8 * $vdd}] $dir2]
        # The first crossing of the far level after 0.9 ns ends the transition; the last crossing
        # of the near level before it starts it (a glitch that turns back is no transition).
        set b [lindex [measure::in_window [expr {$dir2 eq "rise" ? $hi : $lo}] 0.9e-9 3e-9] 0]
        set a ""
        if {$b ne ""} { set a [lindex [measure::in_window [expr {$dir2 eq "rise" ? $lo : $hi}] 0.0 $b] end] }
        if {$a eq "" || $b eq "" || $b <= $a} { return -code error "noise: no transition of $n after 0.9 ns" }
        lappend tr [expr {$b - $a}]
    }
    # The mid-transition decks: one gate each, its output held at vdd/2.
    # name, devices (with node out, input node in), input's rail, transition time
    set gates [list \
        [list ref_buffer_mid "n1 out in vdd vdd pmos_lvt l=20n nfin=1\nn2 out in 0 0 nmos_lvt l=20n nfin=1" vdd [lindex $tr 1]] \
        [list ref_buffer_out "n1 out in vdd vdd pmos_lvt l=20n nfin=2\nn2 out in 0 0 nmos_lvt l=20n nfin=2" 0 [lindex $tr 0]] \
        [list retimer_qb "n1 out ry vdd vdd pmos_lvt l=20n nfin=1\nn2 out in s3 0 nmos_lvt l=20n nfin=1\nn3 s3 ry 0 0 nmos_lvt l=20n nfin=1\nvry ry 0 {vdd}" vdd [lindex $tr 3]] \
        [list retimer_q "n1 out in vdd vdd pmos_lvt l=20n nfin=2\nn2 out in 0 0 nmos_lvt l=20n nfin=2" 0 [lindex $tr 2]] \
        [list divider_out "n1 s3 ry vdd vdd pmos_lvt l=20n nfin=1\nn2 out in s3 vdd pmos_lvt l=20n nfin=1\nvry ry 0 0" 0 [lindex $tr 3]]]
    set stages {}
    foreach g $gates {
        lassign $g name devices rail ttr
        set text "* noise: $name at mid-transition\n[noise::includes $header $netlist {}]"
        append text "vdd vdd 0 {vdd}\nvin in 0 dc [expr {$rail eq "vdd" ? "{vdd}" : 0}] ac 1\nvout out 0 dc $half\n$devices\nhs sense 0 vout 1\n"
        append text ".options sparse\n.control\nset wr_singlescale\nop\necho iout = \$&i(vout)\n"
        append text "[noise::noise_cmd sense vin $fmin $fmax 0 $name.nsd]\n.endc\n.end\n"
        set log [noise::run $dir $name $text cpu]
        lassign [noise::read_spectrum [file join $dir $name.nsd]] freq psd
        set i [expr {abs([noise::echoed $log iout])}]
        if {$i <= 0} { return -code error "noise: $name carries no current at mid-transition" }
        lappend stages [dict create name $name freq $freq psd $psd i $i tr $ttr]
    }
    return [dict create stages $stages cpu_s $cpu]
}

# ----------------------------------------------------------------------------- JSON

# A Tcl value as JSON. A list is taken for a dict when its length is even, its keys (even places)
# are distinct lower-case words, and one of its values at least is not a single word (a number, a
# list): so a list of names, {n1 n2 n3 n4}, stays a list.
proc noise::json_is_dict {v} {
    set n [llength $v]
    if {$n == 0 || $n % 2} { return 0 }
    set keys {}
    set words 1
    foreach {k x} $v {
        if {![regexp {^[a-z_][a-z0-9_]*$} $k] || [lsearch -exact $keys $k] >= 0} { return 0 }
        lappend keys $k
        if {!([llength $x] == 1 && [regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $x])} { set words 0 }
    }
    return [expr {!$words}]
}

proc noise::json_value {v} {
    if {[measure::is_number $v] && [llength $v] == 1} { return [expr {double($v)}] }
    if {[string is integer -strict $v]} { return $v }
    if {[llength $v] > 1 || [llength $v] == 0} {
        if {[noise::json_is_dict $v]} {
            set parts {}
            dict for {k x} $v { lappend parts "\"$k\": [noise::json_value $x]" }
            return "{[join $parts {, }]}"
        }
        return "\[[join [lmap x $v {noise::json_value $x}] {, }]\]"
    }
    return "\"[string map {\" \\\" \\ \\\\} $v]\""
}

proc noise::write_json {path d} {
    deck::spit $path "[noise::json_value $d]\n"
}

# ----------------------------------------------------------------------------- all of it

proc noise::measure_all {header netlist dir nint ftarget {band ""} {vctrl ""}} {
    noise::start $dir
    set rp [noise::ring_point $header $netlist [file join $dir ring] $nint $ftarget $band $vctrl]
    set band [dict get $rp band]
    set vctrl [dict get $rp vctrl]
    set icode [lindex [noise::icode_table] $band]
    set isf [noise::isf $header $netlist [file join $dir isf] $band $vctrl $nint [dict get $rp f_hz]]
    set st [noise::stage $header $netlist [file join $dir stage] [dict get $isf bias]]
    set sd [noise::stage_devices $header $netlist [file join $dir stage_devices] [dict get $isf bias]]
    set rep [noise::replica $header $netlist [file join $dir replica] $vctrl]
    set fil [noise::filter $header $netlist [file join $dir filter] $vctrl]
    set pu [noise::pump $header $netlist [file join $dir pump] $vctrl $icode]
    set ed [noise::edges $header $netlist [file join $dir edges] $ftarget]
    set costs [dict create]
    set total 0.0
    foreach {name d} [list ring_point $rp isf $isf stage $st stage_devices $sd replica $rep filter $fil pump $pu edges $ed] {
        dict set costs $name [dict get $d cpu_s]
        set total [expr {$total + [dict get $d cpu_s]}]
    }
    set m [dict create channel [expr {double($ftarget) / 250e6}] f_target $ftarget band $band vctrl $vctrl icode $icode \
        f_ring [dict get $rp f_hz] kv_hz_per_v [dict get $rp kv_hz_per_v] isf $isf stage $st stage_devices $sd replica $rep \
        filter $fil pump $pu edges $ed costs $costs cpu_s $total]
    noise::write_json [file join $dir noise_measured.json] $m
    return $m
}

