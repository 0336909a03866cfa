#!/usr/bin/env tclsh
# pfddac_charge: development bench of the PFD/DAC (pfddac above its bias).
#
# One transient at one corner. ref is a 250 MHz clock; phi0 and phi1 are pulses one VCO period
# wide (Tv = 250 ps, the channel of 4 GHz), phi1 = phi0 + Tv; all three come from ideal sources
# through 1 kohm with 20 ps edges. k[15:0] is a thermometer code, set from ideal sources through
# 1 kohm with 20 ps edges on the falling edge of ref, 2 ns before the comparison that uses it, as
# the logic does. icode = 7. cp is held at 0.35 V by an ideal source; the net charge into cp per
# comparison is the integral of that source's current over the 4 ns from one falling edge of ref
# to the next, which holds the whole of one comparison (down pulses, up pulse, reset).
#
# The schedule: two settling comparisons, then for k = 0, 4, 8, 12, 16 (or the list given) three
# comparisons each at t_ref - t_phi0 = 400, 650 and 900 ps, then (k = 8) a fine sweep of
# t_ref - t_phi0 from 460 to 620 ps that reads where bb changes. Printed:
#   q_K_D       the net charge into cp in fC (up minus down; positive raises cp) at k = K and
#               t_ref - t_phi0 = D ps
#   iu16_ua_K   minus its slope against t_ref - t_phi0, in uA: 16 x Iu as the transient sees it
#               (printed with the sign of the slope, negative)
#   lock_K      the lock point: the t_ref - t_phi0 (ps) at which the fitted charge is zero
#   tv_eff      16 x the lock point's step per unit of k, in ps; ideally Tv (250 ps)
#   dq_per_k    the charge's step per unit of k at t_ref - t_phi0 = 650 ps, in fC: the down charge
#               falls by this much for each unit moved to phi1; ideally Iu x Tv
#   lin_k_fc    the largest departure of that charge from a straight line in k, fC
#   tup_ps      the up pulse width (the last comparison; tup_first_ps the third)
#   bb_sweep, bb_edge_ps   bb at the end of each comparison of the fine sweep, and the first
#               t_ref - t_phi0 at which it reads 0
#
# Usage: tclsh benches/dev/pfddac_charge.tcl CORNER [DIR] [K ...]
#   DIR defaults to build/dev/pfddac_charge_CORNER. Exits non-zero when the run fails.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts corners.tcl]

proc fail {msg} { puts stderr "pfddac_charge: $msg"; exit 1 }

if {[llength $argv] < 1} { fail "usage: tclsh benches/dev/pfddac_charge.tcl CORNER \[DIR\] \[K ...\]" }
set corner [lindex $argv 0]
if {[catch {corner $corner} c]} { fail $c }
set dir [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $root build dev pfddac_charge_$corner]}]
set ks [expr {[llength $argv] > 2 ? [lrange $argv 2 end] : {0 4 8 12 16}}]
set vdd [dict get $c vdd]
file mkdir $dir

set tv 250e-12
set tper 4e-9
set tedge 20e-12
set ds {400 650 900}
set bbk 8
set bbds {460 480 500 520 540 560 580 600 620}

# The comparisons: a list of {k d}; comparison n has its ref edge at t0 + n * tper.
set comps {{8 650} {8 650}}
foreach k $ks { foreach d $ds { lappend comps [list $k $d] } }
foreach d $bbds { lappend comps [list $bbk $d] }
set t0 3e-9
set ncomp [llength $comps]
set tstop [expr {$t0 + $ncomp*$tper}]

# PWL text of a pulse train: edges at the given times (rise), high for width
proc pulses {starts width} {
    global tedge
    set pts {0 0}
    foreach t $starts {
        lappend pts [format %.4e $t] 0 [format %.4e [expr {$t+$tedge}]] vdd \
            [format %.4e [expr {$t+$width}]] vdd [format %.4e [expr {$t+$width+$tedge}]] 0
    }
    return $pts
}
proc pwlsrc {name node pts} {
    set s "v$name ${node}_s 0 pwl("
    foreach {t v} $pts { append s " $t " [expr {$v eq "vdd" ? "{vdd}" : $v}] }
    return "$s )\nr$name ${node}_s $node 1k"
}

set refs {}; set phi0s {}; set phi1s {}
for {set n 0} {$n < $ncomp} {incr n} {
    set tr [expr {$t0 + $n*$tper}]
    lassign [lindex $comps $n] k d
    lappend refs $tr
    lappend phi0s [expr {$tr - $d*1e-12}]
    lappend phi1s [expr {$tr - $d*1e-12 + $tv}]
}
set lines [list "* pfddac_charge at $corner" [string trimright [corner_header $corner]] \
    ".include $root/build/xschem/pfd.spice" ".include $root/build/xschem/dac_unit.spice" \
    ".include $root/build/xschem/up_src.spice" ".include $root/build/xschem/bias.spice" \
    ".include $root/spice/pfddac.sp" "vdd vdd 0 {vdd}" "vss vss 0 0"]
lappend lines [pwlsrc ref ref [pulses $refs [expr {$tper/2}]]]
lappend lines [pwlsrc phi0 phi0 [pulses $phi0s $tv]]
lappend lines [pwlsrc phi1 phi1 [pulses $phi1s $tv]]
# k bits: thermometer, unit i on for i < k; each changes 2 ns before its comparison's ref edge
for {set i 0} {$i < 16} {incr i} {
    set pts {}
    set prev -1
    for {set n 0} {$n < $ncomp} {incr n} {
        set k [lindex $comps $n 0]
        set v [expr {$i < $k ? 1 : 0}]
        set tc [expr {$t0 + $n*$tper - $tper/2}]
        if {$n == 0} { lappend pts 0 [expr {$v ? "vdd" : 0}] ; set prev $v; continue }
        if {$v != $prev} {
            lappend pts [format %.4e $tc] [expr {$prev ? "vdd" : 0}] [format %.4e [expr {$tc+$tedge}]] [expr {$v ? "vdd" : 0}]
            set prev $v
        }
    }
    if {[llength $pts] == 2} { lappend pts [format %.4e $tstop] [lindex $pts 1] }
    lappend lines [pwlsrc k$i k$i $pts]
}
foreach b {0 1 2} { lappend lines "vic$b icode${b}_s 0 {vdd}" "ric$b icode${b}_s icode$b 1k" }
lappend lines "vic3 icode3_s 0 0" "ric3 icode3_s icode3 1k"
lappend lines "Xbias icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss bias"
set kp {}; for {set i 0} {$i < 16} {incr i} { lappend kp k$i }
lappend lines "Xp ref phi0 phi1 [join $kp] vbn vbp vbd cp bb vdd vss pfddac" "vcp cp 0 0.35"
# bb's output load: a gate-sized capacitance
lappend lines "cbb bb 0 0.5f"
set meas {}
for {set n 2} {$n < $ncomp} {incr n} {
    set tr [expr {$t0 + $n*$tper}]
    lappend meas ".meas tran q$n integ i(vcp) from=[format %.4e [expr {$tr - $tper/2}]] to=[format %.4e [expr {$tr + $tper/2}]]"
    lappend meas ".meas tran bb$n find v(bb) at=[format %.4e [expr {$tr + $tper - 100e-12}]]"
}
# the flops start cleared (their keepers have two states; the first comparison would otherwise
# depend on the operating point that ngspice happens to find)
lappend meas ".ic v(xp.up)=0 v(xp.xpfd.upn)={vdd} v(xp.xpfd.q0)=0 v(xp.xpfd.q0b)={vdd} v(xp.xpfd.q1)=0 v(xp.xpfd.q1b)={vdd}"
set nup [expr {$ncomp - 1}]
lappend meas ".meas tran tup trig v(xp.up) val=[expr {$vdd/2}] rise=$nup targ v(xp.up) val=[expr {$vdd/2}] fall=$nup"
lappend meas ".meas tran tup2 trig v(xp.up) val=[expr {$vdd/2}] rise=3 targ v(xp.up) val=[expr {$vdd/2}] fall=3"
set lines [concat $lines $meas]
lappend lines ".option method=trap" ".tran 1p [format %.4e $tstop] 0 2p" ".control" "run" "echo pfddac_charge: analysis done" ".endc" ".end"
set deck [file join $dir pfddac_charge.sp]
set log [file join $dir pfddac_charge.log]
set f [open $deck w]; puts $f [join $lines \n]; close $f
if {![info exists ::env(SPICE_USERINIT_DIR)]} { set ::env(SPICE_USERINIT_DIR) [file join $root build spice] }
if {[catch {exec ngspice -b $deck > $log 2>@1} said]} { fail "ngspice failed: [string range $said 0 300]" }
set f [open $log]; set text [read $f]; close $f
if {![string match "*pfddac_charge: analysis done*" $text] || [regexp -nocase {aborted|timestep too small|solution failed} $text]} {
    fail "the transient did not complete; see $log"
}
proc measured {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        fail "no measurement $name in the log"
    }
    return $v
}
# the charge into cp is minus the source's current integral (ngspice's i(vcp) flows into the
# source's + terminal from cp, which is the pump's net output current)
set q {}
for {set n 2} {$n < $ncomp} {incr n} {
    lassign [lindex $comps $n] k d
    set qq [expr {[measured $text q$n]*1e15}]
    if {$n < 2 + [llength $ks]*[llength $ds]} { dict set q $k $d $qq; puts [format "q_%d_%d = %.3f" $k $d $qq] }
    dict set bbv $n [measured $text bb$n]
}
set tup [expr {[measured $text tup]*1e12}]
puts [format "tup_ps = %.1f" $tup]
puts [format "tup_first_ps = %.1f" [expr {[measured $text tup2]*1e12}]]
# linear fits per k
proc fit {xs ys} {
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set b [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    set a [expr {($sy - $b*$sx)/$n}]
    return [list $a $b]
}
set locks {}
foreach k $ks {
    set ys {}; foreach d $ds { lappend ys [dict get $q $k $d] }
    lassign [fit $ds $ys] a b
    set lock [expr {-$a/$b}]
    lappend locks $lock
    puts [format "iu16_ua_%d = %.3f" $k [expr {$b*1e3}]]
    puts [format "lock_%d = %.2f" $k $lock]
}
if {[llength $ks] > 1} {
    lassign [fit $ks $locks] a b
    puts [format "tv_eff = %.2f" [expr {16*$b}]]
    set dmid [lindex $ds 1]
    set ys {}; foreach k $ks { lappend ys [dict get $q $k $dmid] }
    lassign [fit $ks $ys] a b
    puts [format "dq_per_k = %.4f" $b]
    set worst 0
    foreach k $ks y $ys { set e [expr {$y - ($a + $b*$k)}]; if {abs($e) > abs($worst)} { set worst $e } }
    puts [format "lin_k_fc = %.4f" $worst]
}
# bb: the first t_ref - t_phi0 of the fine sweep at which bb is low
set first [expr {2 + [llength $ks]*[llength $ds]}]
set edge none
set bbs {}
for {set n $first} {$n < $ncomp} {incr n} {
    set v [dict get $bbv $n]
    lappend bbs [expr {$v > $vdd/2 ? 1 : 0}]
    if {$edge eq "none" && $v < $vdd/2} { set edge [lindex $comps $n 1] }
}
puts "bb_sweep = [join $bbs {}] (t_ref - t_phi0 = [join $bbds {, }] ps)"
puts "bb_edge_ps = $edge"
