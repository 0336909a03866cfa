#!/usr/bin/env tclsh
# pump_match: development bench of the pump's matching (bias, dac_unit, up_src) at one corner.
#
# What it runs, in order, each in a folder of its own under DIR:
#   window   the pump's control window at icode 7 (benches/lib/pump_window.tcl, as the model bench):
#            vc_lo, vc_hi, vc_mid, the up source over a unit at mid-window
#   codes    the nominal unit current and the up source over sixteen units at icode 0..15, cp at
#            mid-window (benches/model/charge.tcl pump_codes, its three operating-point methods)
#   vbd      a 1-fin and a 2-fin pmos_lvt of 80 nm with gates on vbd, sources at vdd, drains at
#            vdd/2, at icode 7: their currents (what the pfd's reset delay and bb's replica see)
#   mm       the model bench's mismatch deck (benches/model/mismatch.tcl mismatch::run, seeds 1..30,
#            15 mV a transistor instance, each copy's bias started at charge::bias_ic's operating
#            point, cp at mid-window) at the table's icode for the corner and at icodes 7 and 3
#   law      each seed's icode law, the seed's mean unit current at icode 0..15, by the model
#            bench's own mismatch::law (benches/model/mismatch.tcl; before it, this driver ran the
#            mismatch deck at every icode, some 440 s a corner)
#            (a deck of the thirty seeds with an operating point a code was tried and dropped: source
#            stepping failed at ff, and ngspice's own sequence took minutes a code).
#            Printed: the least step over seeds and codes in LSB (the seed's own mean step,
#            (I15 - I0) / 15), in uA, and the number of steps that do not rise
#   startup  the bias alone with +45 mV and -45 mV of delvtrand on the devices of -offset (the
#            reference's diode side; the other side at 0), from a supply ramp (0 to vdd in 1 us,
#            to 3 us; Gear, 0.5 ns largest step: with 10 ns at tt and 2 ns at ff a copy stopped on
#            'timestep too small'): the reference's pmos mirror current, and the drain currents of the
#            start-up devices -startup at the end (0 V probes put in their drains in a copy of the
#            cell), and the node st
#   ramps    the model bench's start-up check of the bias alone (benches/model/bias_start.tcl
#            biasstart::run: a 1 us and a 100 us supply ramp and a dip to 0.3 V), its figures
# Printed: `name = value` lines; '#' lines say what ran.
#
# The netlist is what signoff passes as SIGNOFF_NETLIST for the model bench: the library's leaf
# cells (build/xschem/CELL.spice of signoff/deltatile.toml's [library] cells, made by make netlist)
# in one file, DIR/netlist.spice. The header is scripts/corners.tcl's corner_header.
#
# Usage: tclsh benches/dev/pump_match.tcl CORNER [DIR] [-parts {window codes vbd mm law startup ramps}]
#        [-mm_icodes {...}] [-offset {N1}] [-startup {N5 N6 N7}] [-ref N4]
#   (the cells of f723b99: the defaults; the present bias: -offset 'N1_0 N1_1 N1_2 N1_3'
#   -startup 'N5 N6 N21 N7' -ref N4_0)
#   DIR defaults to build/dev/pump_match_CORNER. Exits non-zero when a run fails.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts corners.tcl]
foreach f {benches/lib/deck.tcl benches/lib/pump_window.tcl benches/model/charge.tcl benches/model/mismatch.tcl benches/model/bias_start.tcl} {
    source [file join $root $f]
}
proc fail {msg} { puts stderr "pump_match: $msg"; puts "pump_match: FAIL: $msg"; exit 1 }

if {[llength $argv] < 1} { fail "usage: tclsh benches/dev/pump_match.tcl CORNER \[DIR\] \[-option value ...\]" }
set corner [lindex $argv 0]
if {[catch {corner $corner} c]} { fail $c }
set rest [lrange $argv 1 end]
set dir [file join $root build dev pump_match_$corner]
if {[llength $rest] % 2 == 1} { set dir [file normalize [lindex $rest 0]]; set rest [lrange $rest 1 end] }
set opt [dict create -parts {window codes vbd mm law startup} -mm_icodes {} -offset {N1} -startup {N5 N6 N7} -ref N4]
foreach {k v} $rest {
    if {![dict exists $opt $k]} { fail "unknown option $k" }
    dict set opt $k $v
}
set parts [dict get $opt -parts]
file mkdir $dir
set t0 [clock milliseconds]
set cpu 0.0

# the header and the netlist
set header [file join $dir header.sp]
deck::spit $header [corner_header $corner]
set vdd [dict get $c vdd]
set toml [deck::slurp [file join $root signoff deltatile.toml]]
if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $toml -> cl]} { fail "no \[library\] cells in signoff/deltatile.toml" }
set text ""
foreach cell [regexp -all -inline {[a-z0-9_]+} $cl] {
    append text [deck::slurp [file join $root build xschem $cell.spice]] \n
}
set netlist [file join $dir netlist.spice]
deck::spit $netlist $text
if {![info exists ::env(SPICE_USERINIT_DIR)]} {
    set init [file join $root build spice]
    if {![file isfile [file join $init .spiceinit]]} { fail "build/spice/.spiceinit is missing (make spiceinit)" }
    set ::env(SPICE_USERINIT_DIR) $init
}
set table [regexp -all -inline {4'd(\d+)} [deck::slurp [file join $root rtl icode_table.svh]]]
set codes_t {}; foreach {a b} $table { lappend codes_t $b }
set icode_c [dict get {tt 5 ss 4 ff 5} $corner]
set mm_icodes [dict get $opt -mm_icodes]
if {$mm_icodes eq {}} { set mm_icodes [lsort -unique -integer [list $icode_c 7 3]] }

# device counts: the three cells, and the pump as the decks hold it (bias + 16 units + up source)
set nb [mismatch::count_devices [mismatch::subckt $text bias]]
set nu [mismatch::count_devices [mismatch::subckt $text dac_unit]]
set nup [mismatch::count_devices [mismatch::subckt $text up_src]]
puts "# pump_match at $corner ([clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]), run folder $dir"
puts "devices_bias = $nb"
puts "devices_dac_unit = $nu"
puts "devices_up_src = $nup"
puts "devices_pump = [expr {$nb + 16 * $nu + $nup}]"

proc elapsed {t} { return [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]] }

# 1. the window
set vc_mid [expr {$vdd / 2.0}]
if {"window" in $parts} {
    set t [clock milliseconds]
    if {[catch {pump_window_detail $header $netlist $root [file join $dir window]} w]} { fail $w }
    set vc_mid [dict get $w vc_mid]
    foreach k {vc_lo vc_hi vc_mid} { puts [format "$k = %.4f" [dict get $w $k]] }
    puts [format "window_idn_ua = %.4f" [dict get $w idn_ua]]
    puts [format "window_match_pct = %+.3f" [dict get $w match_pct]]
    puts "# window: [elapsed $t] s wall"
}

# 2. the codes
if {"codes" in $parts} {
    set t [clock milliseconds]
    file mkdir [file join $dir codes]
    if {[catch {pump_codes $header $netlist [file join $dir codes] $vc_mid} r]} { fail $r }
    lassign $r iu ratio cc used
    set cpu [expr {$cpu + $cc}]
    for {set k 0} {$k < 16} {incr k} {
        puts [format "iu_ua_%d = %.4f" $k [expr {[lindex $iu $k] * 1e6}]]
        puts [format "iup_ratio_%d = %.4f" $k [lindex $ratio $k]]
    }
    puts "# codes: methods [join $used { }]; [format %.1f $cc] s processor, [elapsed $t] s wall"
}

# 3. vbd
if {"vbd" in $parts} {
    set t [clock milliseconds]
    set d [file join $dir vbd]
    file mkdir $d
    set s "* pump_match: vbd into a 1-fin and a 2-fin pmos_lvt 80 nm\n.include \"$header\"\n.include \"$netlist\"\nvdd vdd 0 {vdd}\n"
    append s "xbias vdd vdd vdd 0 vbn vbp vbd vdd 0 bias\nvd dd 0 [expr {$vdd / 2.0}]\nvp1 dd d1 0\nvp2 dd d2 0\n"
    append s "np1 d1 vbd vdd vdd pmos_lvt l=80n nfin=1\nnp2 d2 vbd vdd vdd pmos_lvt l=80n nfin=2\n"
    append s ".control\nop\necho vbdchk i1 = \$&i(vp1) i2 = \$&i(vp2) vbd = \$&v(vbd)\necho vbd: analysis done\n.endc\n.end\n"
    deck::spit [file join $d vbd.sp] $s
    if {[catch {deck::ngspice $d vbd.sp} log]} { fail $log }
    if {![regexp {vbdchk i1 = (\S+) i2 = (\S+) vbd = (\S+)} $log -> i1 i2 vb]} { fail "vbd: no currents" }
    set cpu [expr {$cpu + [deck::cpu_seconds vbd.sp]}]
    puts [format "vbd_v = %.4f" $vb]
    puts [format "vbd_i1fin_ua = %.4f" [expr {-$i1 * 1e6}]]
    puts [format "vbd_i2fin_ua = %.4f" [expr {-$i2 * 1e6}]]
}

# The model bench's mismatch deck at icode IC in folder D, each copy's bias started at the
# nominal bias's operating point (charge::bias_ic), cp at VCP: mismatch::run's dict.
proc mismatch_at {header netlist d ic vcp} {
    set bop [charge::bias_ic $header $netlist $d $ic]
    return [mismatch::run $header $netlist $d -icode $ic -vcp $vcp -bias_op $bop]
}

# 4. the mismatch deck
set mm_cur [dict create]
if {"mm" in $parts} {
    foreach ic $mm_icodes {
        set t [clock milliseconds]
        set d [file join $dir mm_$ic]
        file mkdir $d
        if {[catch {mismatch_at $header $netlist $d $ic $vc_mid} mm]} { fail "mismatch at icode $ic: $mm" }
        set cpu [expr {$cpu + [dict get $mm cpu_s]}]
        dict set mm_cur $ic [dict get $mm currents]
        puts [format "unit_sigma_pct_%d = %.3f" $ic [expr {100 * [dict get $mm unit_sigma]}]]
        puts [format "iup_sigma_pct_%d = %.3f" $ic [expr {100 * [dict get $mm iup_sigma]}]]
        puts [format "icp_sigma_pct_%d = %.3f" $ic [expr {100 * [dict get $mm icp_sigma]}]]
        puts "# mismatch at icode $ic, cp at [format %.4f $vc_mid] V: [format %.1f [dict get $mm cpu_s]] s processor, [elapsed $t] s wall"
    }
}

# 5. the per-seed icode law: the model bench's own procedure (benches/model/mismatch.tcl
# mismatch::law: the same 30 dies, each bias stepped through the codes in one transient, then its
# units at each code's vbn), its least step and falling steps (mismatch::law_steps)
if {"law" in $parts} {
    set t [clock milliseconds]
    set d [file join $dir law]
    file mkdir $d
    if {[catch {
        set bop [charge::bias_ic $header $netlist $d 0]
        mismatch::law $header $netlist $d -vcp $vc_mid -bias_op $bop
    } law]} { fail "law: $law" }
    set cpu [expr {$cpu + [dict get $law cpu_s]}]
    lassign [dict get $law least] least sd code
    set iv [dict get $law laws $sd]
    set least_ua [expr {([lindex $iv [expr {$code + 1}]] - [lindex $iv $code]) * 1e6}]
    puts [format "law_least_step_lsb = %.3f" $least]
    puts [format "law_least_step_ua = %.4f" $least_ua]
    puts "law_nonmonotonic_steps = [dict get $law falling]"
    puts "# law (benches/model/mismatch.tcl mismatch::law): least step at seed $sd, icode $code to [expr {$code + 1}]; [format %.1f [dict get $law cpu_s]] s processor, [elapsed $t] s wall"
}

# 6. the start-up under a 3 sigma offset
if {"startup" in $parts} {
    set t [clock milliseconds]
    set d [file join $dir startup]
    file mkdir $d
    set offs [string tolower [dict get $opt -offset]]
    set probes [string tolower [concat [dict get $opt -startup] [dict get $opt -ref]]]
    set s "* pump_match: the bias's start-up under +-45 mV between the reference's two sides\n.include \"$header\"\n.include \"$netlist\"\n"
    append s "vdd vdd 0 pwl(0 0 1u {vdd})\n"
    foreach {tag dv} {p 0.045 m -0.045 z 0} {
        # the cell with its probes (the model bench's biasstart::probed), the offset on -offset's devices
        if {[catch {biasstart::probed $text bias bias_$tag $probes} copy]} { fail "startup: $copy" }
        foreach off $offs { set copy [regsub -line -nocase "^($off\\s\[^\\n\]*)\$" $copy "\\1 delvtrand=$dv"] }
        append s $copy
        append s "x$tag vdd vdd vdd 0 vbn$tag vbp$tag vbd$tag vdd 0 bias_$tag\nc$tag vbn$tag 0 1f\n"
    }
    append s ".options method=gear\n.tran 0.5n 3u 0 0.5n\n"
    foreach tag {p m z} {
        foreach p $probes { append s ".meas tran i_${tag}_$p find i(v.x$tag.vp$p) at=3u\n" }
        append s ".meas tran st_$tag find v(x$tag.st) at=3u\n"
    }
    append s ".control\nrun\necho startup: analysis done\n.endc\n.end\n"
    deck::spit [file join $d startup.sp] $s
    if {[catch {deck::ngspice $d startup.sp} log]} { fail "startup: $log" }
    set cpu [expr {$cpu + [deck::cpu_seconds startup.sp]}]
    foreach {tag name} {p plus45 m minus45 z nominal} {
        foreach p $probes { puts [format "startup_%s_i_%s_na = %.3f" $name $p [expr {1e9 * [deck::measured $log i_${tag}_$p]}]] }
        if {![catch {deck::measured $log st_$tag} v]} { puts [format "startup_%s_st_v = %.4f" $name $v] }
    }
    puts "# startup: [elapsed $t] s wall"
}
# 7. the start-up from the supply: the model bench's own check
if {"ramps" in $parts} {
    set t [clock milliseconds]
    if {[catch {biasstart::run $header $netlist [file join $dir ramps]} r]} { fail $r }
    set cpu [expr {$cpu + [dict get $r cpu_s]}]
    puts [biasstart::report $r]
    puts "# ramps: [elapsed $t] s wall"
}
puts [format "cpu_s = %.1f" $cpu]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
