# bias_start: the start-up of the bias cell alone (xschem/cells/bias.sch: the beta multiplier, its
# start-up N5, N6/N21, N7 on node ok, and ok's pull-down N34), from the supply, at the corner of
# the header. The model bench runs it (bench model only, at every corner: benches/model.tcl, its
# step 2a); so does its development driver (tclsh benches/dev/pump_match.tcl CORNER DIR -parts ramps).
#
# The cell is the netlist's own .subckt bias, copied as bias_probed with a 0 V probe in the drains
# of N4_0 (one of the reference's four pmos diodes: the reference current of one instance), N7 (the
# start-up's injector, vbd into vn) and N5 (ok's charge from vbd) (biasstart::probed); nothing
# else changes. icode 7 (icode0 to icode2 on the cell's supply, icode3 at vss, so that the bits
# follow the supply as the logic's drivers would). Four decks, one ngspice each, run one after the
# other:
#   op        the operating point at the corner's vdd (a DC source): the reference current that
#             every case must end at (start_op_iref_ua), N5's current into ok, which is what the
#             pull-down N34 draws there (start_op_pulldown_na), vbn, vbp and vbd
#   ramp1u    the supply from 0 V to vdd in 1 us, every node at 0 V at the start (uic); read at 4 us
#   ramp100u  the same in 100 us; read at 104 us
#   dip       from the operating point, vdd for 2 us, down to 0.3 V in 1 us (a linear edge), 10 us at
#             0.3 V, back up to vdd in 1 us; read at 18 us, 4 us after the dip
# A case passes when at its end the reference current is within biasstart::tol of the op's
# (iref_pct, 100 at the operating point), has moved by less than biasstart::drift of it over the
# last biasstart::settle (drift_pct: it ends there, not on its way), and the start-up's injector N7
# carries less than biasstart::istart_max (istart_na: no standing start-up current). Printed for
# each case CASE: start_CASE_iref_pct, start_CASE_drift_pct, start_CASE_istart_na,
# start_CASE_st_peak_v (the highest st over the case from its watch time on: the ramps from 0,
# the dip from its fall; above vdd/2 the start-up fired) and start_CASE_ok_end_v (ok at the end,
# vdd less what the pull-down costs N5). A case that does not end at the operating point, a
# measurement that cannot be read or a deck that fails raises an error that names the case.
#
# Steps: Gear, the largest step 0.5 ns in ramp1u and 5 ns in the others, fixed. ASAP7's transients
# of this cell stop on 'Timestep too small' at node vn at the instant the reference snaps on
# (development runs of 2026-12-22 11:05 to 11:25 UTC, schematic): ramp1u at ff with 2 ns
# (passed with 1 ns), ramp100u at ff with 20 ns (passed with 10 ns), in neither case
# cured by trap, trtol, chgtol, itl4, gmin, abstol, reltol or rshunt; each step is half the largest
# that passed. Cost: 41.6, 41.5 and 40.1 s of processor time at tt, ss and ff, ramp100u some 25 s of
# it (tclsh benches/dev/pump_match.tcl CORNER DIR -parts 'vbd ramps', 2026-12-22 11:24 to 11:27 UTC,
# schematic); 44.8 s at tt inside the model bench (signoff sim, 2026-12-22 11:40 UTC, machine shared).

namespace eval biasstart {
    variable tol 0.01
    variable drift 0.002
    variable settle 1e-6
    variable istart_max 1e-9
    variable dip_low 0.3
    variable probes {n4_0 n7 n5}
    # name {pwl tend tmax uic watch}: the supply's points (v = vdd, numbers in V), the end, the
    # largest step, 1 to start from 0 V (uic) or 0 from the operating point, the watch time
    variable cases {
        ramp1u   {{0 0 1e-6 v} 4e-6 0.5e-9 1 0}
        ramp100u {{0 0 100e-6 v} 104e-6 5e-9 1 0}
        dip      {{0 v 2e-6 v 3e-6 low 13e-6 low 14e-6 v} 18e-6 5e-9 0 2e-6}
    }
}

# The .subckt NAME of TEXT (a netlist) copied as NEW with a 0 V source in the drain of each device
# of PROBES (lower case): device X's drain d becomes d_pX, and vpX runs from d to d_pX (i(vpX)
# is the current into X's drain). An error when the cell or a probed device is missing.
proc biasstart::probed {text name new probes} {
    lassign [mismatch::subckt $text $name] ports body
    set out ".subckt $new [join $ports]\n"
    set found {}
    foreach line $body {
        set w [regexp -all -inline {\S+} $line]
        set nm [string tolower [lindex $w 0]]
        if {[regexp {^n} $nm] && $nm in $probes} {
            set dn [lindex $w 1]
            set line "[lindex $w 0] ${dn}_p$nm [join [lrange $w 2 end]]\nvp$nm $dn ${dn}_p$nm 0"
            lappend found $nm
        }
        append out $line \n
    }
    foreach p $probes {
        if {$p ni $found} { return -code error "bias_start: no device $p in the cell $name" }
    }
    append out ".ends\n"
    return $out
}

# The supply's PWL points of a case: v is the corner's vdd, low biasstart::dip_low.
proc biasstart::pwl {points vdd} {
    variable dip_low
    return [lmap p $points {string map [list v $vdd low $dip_low] $p}]
}

# A waveform written by ngspice's wrdata with wr_singlescale (a time column, then NCOL values a
# line): a dict of columns (time and the NAMES in order). An error on a missing or empty file, a
# line that is not NCOL + 1 numbers, or a time that does not rise.
proc biasstart::read_wave {path names} {
    if {![file readable $path]} { return -code error "no waveform $path" }
    set cols [dict create time {}]
    foreach n $names { dict set cols $n {} }
    set last -1e300
    set rows 0
    foreach line [split [deck::slurp $path] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {$w eq {}} { continue }
        if {[llength $w] != [llength $names] + 1} { return -code error "the waveform $path has a line of [llength $w] fields, not [expr {[llength $names] + 1}]: '$line'" }
        foreach x $w {
            # (a finite number: Tcl's string is double takes nan and inf)
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $x]} { return -code error "the waveform $path holds '$x', not a number" }
        }
        set t [lindex $w 0]
        if {$t < $last} { return -code error "the waveform $path goes back in time at $t s" }
        set last $t
        dict lappend cols time $t
        foreach n $names x [lrange $w 1 end] { dict lappend cols $n $x }
        incr rows
    }
    if {$rows < 2} { return -code error "the waveform $path has $rows points" }
    return $cols
}

# The figures of one case from its waveform (biasstart::read_wave's columns time, iref, istart,
# st, ok: the reference current, N7's current, the nodes st and ok), against IREF_DC (the op's
# reference current, A), read at the waveform's end; WATCH the time from which st's peak is taken.
# Returns a dict: iref_pct, drift_pct, istart_na, st_peak_v, ok_end_v, and failed (the reasons,
# a list; empty when the case passes).
proc biasstart::judge {case wave iref_dc watch} {
    variable tol
    variable drift
    variable settle
    variable istart_max
    if {![string is double -strict $iref_dc] || !(abs($iref_dc) > 0)} { return -code error "bias_start $case: no operating current to compare with ('$iref_dc')" }
    foreach k {time iref istart st ok} {
        if {![dict exists $wave $k]} { return -code error "bias_start $case: the waveform has no $k" }
    }
    set ts [dict get $wave time]
    set tend [lindex $ts end]
    if {$tend - [lindex $ts 0] <= $settle} { return -code error "bias_start $case: the waveform is [expr {$tend - [lindex $ts 0]}] s long, not more than the settling window $settle s" }
    set iend [lindex [dict get $wave iref] end]
    set ibefore [deck::sample_at $ts [dict get $wave iref] [expr {$tend - $settle}]]
    set peak -1e300
    foreach t $ts v [dict get $wave st] {
        if {$t >= $watch && $v > $peak} { set peak $v }
    }
    if {$peak == -1e300} { return -code error "bias_start $case: no point after its watch time $watch s" }
    set r [dict create \
        iref_pct [expr {100.0 * $iend / $iref_dc}] \
        drift_pct [expr {100.0 * abs($iend - $ibefore) / abs($iref_dc)}] \
        istart_na [expr {1e9 * abs([lindex [dict get $wave istart] end])}] \
        st_peak_v $peak \
        ok_end_v [lindex [dict get $wave ok] end]]
    set failed {}
    if {abs($iend / $iref_dc - 1.0) > $tol} {
        lappend failed [format "the reference ends at %.2f %% of its operating current (within %.1f %% needed)" [dict get $r iref_pct] [expr {100 * $tol}]]
    }
    if {[dict get $r drift_pct] > 100 * $drift} {
        lappend failed [format "the reference current still moves by %.3f %% of it over the last %.1f us" [dict get $r drift_pct] [expr {$settle * 1e6}]]
    }
    if {[dict get $r istart_na] > 1e9 * $istart_max} {
        lappend failed [format "the start-up injects %.3f nA at the end (under %.3f nA needed)" [dict get $r istart_na] [expr {1e9 * $istart_max}]]
    }
    dict set r failed $failed
    return $r
}

# The deck of one case (or of the op when CASE is op).
proc biasstart::deck {header netlist cell case vdd} {
    variable cases
    set d "* bias_start: the bias alone, $case\n.include \"$header\"\n.include \"$netlist\"\n$cell"
    append d "xb vdd vdd vdd 0 vbn vbp vbd vdd 0 bias_probed\n"
    if {$case eq "op"} {
        append d "vdd vdd 0 {vdd}\n.control\nop\n"
        append d "echo bias_start_op iref = \$&i(v.xb.vpn4_0) istart = \$&i(v.xb.vpn7) iok = \$&i(v.xb.vpn5) vbn = \$&v(vbn) vbp = \$&v(vbp) vbd = \$&v(vbd)\n"
        append d "echo bias_start: analysis done\n.endc\n.end\n"
        return $d
    }
    lassign [dict get $cases $case] pts tend tmax uic
    append d "vdd vdd 0 pwl([join [biasstart::pwl $pts $vdd]])\n"
    append d ".options method=gear\n.tran 1n [format %.6g $tend] 0 [format %.4g $tmax][expr {$uic ? { uic} : {}}]\n"
    append d ".control\nrun\nset wr_singlescale\nwrdata $case.txt i(v.xb.vpn4_0) i(v.xb.vpn7) v(xb.st) v(xb.ok)\n"
    append d "echo bias_start: analysis done\n.endc\n.end\n"
    return $d
}

# Runs the op and every case in DIR (made if missing) on the cell of NETLIST at the corner of HEADER.
# Returns a dict: op {iref iok vbn vbp vbd} and cases {case figures} (biasstart::judge's, failed
# empty), cpu_s; raises an error, naming the case, when a deck fails, a measurement cannot be
# read or a case does not end at the operating point.
proc biasstart::run {header netlist dir} {
    variable cases
    variable probes
    file mkdir $dir
    set vdd [deck::header_vdd $header]
    set cell [biasstart::probed [deck::slurp $netlist] bias bias_probed $probes]
    set cpu 0.0
    deck::spit [file join $dir op.sp] [biasstart::deck $header $netlist $cell op $vdd]
    if {[catch {deck::ngspice $dir op.sp} log]} { return -code error "bias_start op: $log" }
    set cpu [expr {$cpu + [deck::cpu_seconds op.sp]}]
    set num {([-+0-9.eE]+)}
    if {![regexp "bias_start_op iref = $num istart = $num iok = $num vbn = $num vbp = $num vbd = $num" $log -> i0 is0 iok vbn vbp vbd] || ![string is double -strict $i0] || ![string is double -strict $iok]} {
        return -code error "bias_start op: the operating point printed no currents and voltages"
    }
    # i(vpn4_0) runs into N4_0's drain: a pmos's current comes out of it
    set iref_dc [expr {-$i0}]
    if {!($iref_dc > 0)} { return -code error [format "bias_start op: the reference current at the operating point is %.4g A" $iref_dc] }
    # N5's current into ok at the operating point is what ok's pull-down N34 draws (pmos: out of its drain)
    set out [dict create op [dict create iref $iref_dc iok [expr {-$iok}] vbn $vbn vbp $vbp vbd $vbd] cases {}]
    foreach {case spec} $cases {
        deck::spit [file join $dir $case.sp] [biasstart::deck $header $netlist $cell $case $vdd]
        if {[catch {deck::ngspice $dir $case.sp} log]} { return -code error "bias_start $case: $log" }
        set cpu [expr {$cpu + [deck::cpu_seconds $case.sp]}]
        if {[catch {biasstart::read_wave [file join $dir $case.txt] {iref istart st ok}} wave]} { return -code error "bias_start $case: $wave" }
        dict set wave iref [lmap x [dict get $wave iref] {expr {-$x}}]
        set r [biasstart::judge $case $wave $iref_dc [lindex $spec 4]]
        if {[dict get $r failed] ne {}} { return -code error "bias_start $case: [join [dict get $r failed] {; }]" }
        dict set out cases $case $r
    }
    dict set out cpu_s $cpu
    return $out
}

# The lines that a bench prints for a run's dict (biasstart::run's).
proc biasstart::report {r} {
    set op [dict get $r op]
    set lines [list [format "# bias start-up (benches/model/bias_start.tcl, the cell alone, icode 7): the operating point's reference current %.4f uA an instance, vbn %.4f V, vbp %.4f V, vbd %.4f V; %.1f s" \
        [expr {1e6 * [dict get $op iref]}] [dict get $op vbn] [dict get $op vbp] [dict get $op vbd] [dict get $r cpu_s]]]
    lappend lines [format "start_op_iref_ua = %.4f" [expr {1e6 * [dict get $op iref]}]]
    lappend lines [format "start_op_pulldown_na = %.4f" [expr {1e9 * [dict get $op iok]}]]
    dict for {case f} [dict get $r cases] {
        foreach {k fmt} {iref_pct %.3f drift_pct %.4f istart_na %.4f st_peak_v %.4f ok_end_v %.4f} {
            lappend lines [format "start_${case}_$k = $fmt" [dict get $f $k]]
        }
    }
    lappend lines [format "start_cpu_s = %.1f" [dict get $r cpu_s]]
    return [join $lines \n]
}
