# Tests of the model bench's block measurements (benches/model/charge.tcl and
# benches/model/mismatch.tcl): known answers tight enough to catch a factor of 2 or a swapped
# sign, unequal values in both orders where a worst or an edge is picked, and missing or garbled
# inputs, which must raise an error. Run: tclsh tests/test_model_blocks.tcl.

set here [file dirname [file normalize [info script]]]
# tcltest, the bench libraries, charge.tcl and mismatch.tcl, and near (shared with tests/test_die.tcl)
source [file join $here lib model_bench.tcl]

# Charges of an ideal DAC and pump: 16 Iu = 64 uA, Tv = 250 ps, up charge Iup Tup = 64 uA x 500 ps
# plus a fixed charge of -1 fC; q(k, d) = 32 fC - 1 fC - 64 uA d + k (Iu Tv) g + bend(k).
proc ideal_q {ks ds {g 1.0} {bend {}}} {
    set q [dict create]
    foreach k $ks {
        set b [expr {[dict exists $bend $k] ? [dict get $bend $k] : 0.0}]
        foreach d $ds {
            dict set q $k $d [expr {32e-15 - 1e-15 - 64e-6 * $d + $k * 4e-6 * 250e-12 * $g + $b * 1e-15}]
        }
    }
    return $q
}

test charge-ideal "an ideal DAC: 16 Iu, the lock point, gain 1, no bend, the fixed charge" -body {
    set r [charge::analyse [ideal_q {0 8 16} {400e-12 850e-12}] {0 8 16} 400e-12 850e-12 250e-12 500e-12]
    list [near [dict get $r iu16] 64e-6 1e-12] [near [dict get $r lock0] [expr {31e-15 / 64e-6}] 1e-16] \
        [near [dict get $r gain] 1.0 1e-9] [near [lindex [dict get $r bend] 1] 0.0 1e-9] \
        [near [dict get $r qfix] -1e-15 1e-21] [near [lindex [dict get $r lock_k] 2] [expr {31e-15 / 64e-6 + 250e-12}] 1e-15]
} -result {1 1 1 1 1 1}

test charge-gain "a DAC whose steps are 4 % long reads gain 1.04; a bend at k = 8 of +0.1 unit" -body {
    set q [ideal_q {0 8 16} {400e-12 850e-12} 1.04 {8 0.1}]
    set r [charge::analyse $q {0 8 16} 400e-12 850e-12 250e-12 500e-12]
    # a bend of +0.1 fC at the middle: the line through three points moves by 0.1/3, the middle
    # departs by +2/3 of 0.1 fC = 0.0667 units of Iu Tv (1 fC), the ends by -1/3 each
    list [near [dict get $r gain] 1.04 1e-9] [near [lindex [dict get $r bend] 1] [expr {0.2 / 3}] 1e-9] \
        [near [lindex [dict get $r bend] 0] [expr {-0.1 / 3}] 1e-9]
} -result {1 1 1}

test charge-missing "a missing charge, too few k, a rising charge: errors" -body {
    set q [ideal_q {0 8 16} {400e-12 850e-12}]
    dict unset q 8 850e-12
    list [catch {charge::analyse $q {0 8 16} 400e-12 850e-12 250e-12 500e-12}] \
        [catch {charge::analyse [ideal_q {0 16} {400e-12 850e-12}] {0 16} 400e-12 850e-12 250e-12 500e-12}] \
        [catch {charge::analyse [ideal_q {0 8 16} {850e-12 400e-12}] {0 8 16} 850e-12 400e-12 250e-12 500e-12}]
} -result {1 1 1}

test charge-bb "bb's decision point: the middle of the fall from 1 to 0; a sweep that never falls or rises again fails" -body {
    list [charge::bb_point {{480e-12 1} {500e-12 1} {520e-12 0} {540e-12 0}}] \
        [catch {charge::bb_point {{480e-12 1} {500e-12 1}}}] \
        [catch {charge::bb_point {{480e-12 1} {500e-12 0} {520e-12 1}}}] \
        [catch {charge::bb_point {{480e-12 1} {470e-12 0}}}] \
        [catch {charge::bb_point {{480e-12 x} {500e-12 0}}}]
} -result {5.1e-10 1 1 1 1}

test charge-shape "the cancellation of a rectangle 250 ps from phi0: 16 fC, centroid 125 ps, width 250 ps" -body {
    # k = 0: 64 uA from 0 to 400 ps; k = 16: 64 uA from 250 to 400 ps; current into cp is minus that
    set ta {}; set ia {}; set tb {}; set ib {}
    for {set i -100} {$i <= 600} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend ta $t; lappend tb $t
        lappend ia [expr {($t >= 0 && $t < 400e-12) ? -64e-6 : 0.0}]
        lappend ib [expr {($t >= 250e-12 && $t < 400e-12) ? -64e-6 : 0.0}]
    }
    lassign [charge::shape $ta $ia $tb $ib] q c w
    list [near $q 16e-15 0.2e-15] [near $c 125e-12 2e-12] [near $w 250e-12 4e-12] \
        [catch {charge::shape $ta $ia $tb $ia}] [catch {charge::shape {0 1} {0 1} {0 1} {0 1}}]
} -result {1 1 1 1 1}

test charge-shape-late "the rectangle 40 ps later, with spikes of either sign at its edges: the width holds" -body {
    set ta {}; set ia {}; set tb {}; set ib {}
    for {set i -100} {$i <= 600} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend ta $t; lappend tb $t
        lappend ia [expr {($t >= 40e-12 && $t < 400e-12) ? -64e-6 : 0.0}]
        set x [expr {($t >= 290e-12 && $t < 400e-12) ? -64e-6 : 0.0}]
        if {$i >= 40 && $i < 45} { set x [expr {$x + 100e-6}] }
        if {$i >= 285 && $i < 290} { set x [expr {$x - 100e-6}] }
        lappend ib $x
    }
    lassign [charge::shape $ta $ia $tb $ib] q c w
    # the centroid is the charge's own, spikes included: (16 x 165 + 0.5 x 42 - 0.5 x 287) / 16 ps
    list [near $q 16e-15 0.3e-15] [near $c 157.3e-12 1.5e-12] [near $w 250e-12 10e-12]
} -result {1 1 1}

test mismatch-draws "the seeded draws repeat, differ between seeds, and have the sigma asked" -body {
    set a [mismatch::normal 3 4000 0.015]
    set b [mismatch::normal 3 4000 0.015]
    set c [mismatch::normal 4 4000 0.015]
    set m [expr {[tcl::mathop::+ {*}$a] / 4000.0}]
    set v 0.0; foreach x $a { set v [expr {$v + ($x - $m) ** 2}] }
    list [expr {$a eq $b}] [expr {$a ne $c}] [near [expr {sqrt($v / 3999)}] 0.015 0.0008] [near $m 0.0 0.001]
} -result {1 1 1 1}

test mismatch-spread "sixteen units of +-10 % in two seeds: unit_sigma; the up source's spread" -body {
    set u1 {}; set u2 {}
    for {set i 0} {$i < 16} {incr i} {
        lappend u1 [expr {4e-6 * (1 + (($i % 2) ? 0.1 : -0.1))}]
        lappend u2 [expr {2e-6 * (1 + (($i % 2) ? -0.1 : 0.1))}]
    }
    set r [mismatch::spread [dict create 1 [dict create units $u1 up 70.4e-6] 2 [dict create units $u2 up 25.6e-6]]]
    # units: +-0.1 about their mean, 32 values, 30 degrees of freedom: sqrt(32 x 0.01 / 30)
    # up over 16 units: 1.1 and 0.8, mean 0.95, sample sigma 0.2121 -> 0.2233 relative
    list [near [dict get $r unit_sigma] [expr {sqrt(0.32 / 30)}] 1e-9] [near [lindex [dict get $r iup_rel] 0] 1.1 1e-9] \
        [near [dict get $r iup_sigma] [expr {sqrt(0.045) / 0.95}] 1e-6] [near [dict get $r icp_sigma] [expr {sqrt(2.0) / 3.0}] 1e-6]
} -result {1 1 1 1}

test mismatch-garbled "too few units, a negative current, one seed: errors" -body {
    set u {}; for {set i 0} {$i < 16} {incr i} { lappend u 4e-6 }
    list [catch {mismatch::spread [dict create 1 [dict create units [lrange $u 1 end] up 64e-6] 2 [dict create units $u up 64e-6]]}] \
        [catch {mismatch::spread [dict create 1 [dict create units $u up -64e-6] 2 [dict create units $u up 64e-6]]}] \
        [catch {mismatch::spread [dict create 1 [dict create units $u up 64e-6]]}]
} -result {1 1 1}

test mismatch-copy "a cell copy gives each transistor line its draw and keeps every other line" -body {
    set cell [mismatch::subckt ".subckt up_src upb vbp cp vdd vss\nN1 drn vbp vdd vdd pmos_lvt l=80n nfin=250\nCw drn vss {wire_c}\nN2 cp upb drn vdd pmos_lvt l=20n nfin=64\n.ends\n" up_src]
    lassign [mismatch::copy $cell up_src_s1 {0.01 -0.02}] text used
    list $used [regexp {N1 drn vbp vdd vdd pmos_lvt l=80n nfin=250 delvtrand=1\.000000e-02} $text] \
        [regexp {N2 cp upb drn vdd pmos_lvt l=20n nfin=64 delvtrand=-2\.000000e-02} $text] [regexp {Cw drn vss \{wire_c\}\n} $text] \
        [catch {mismatch::copy $cell x {0.01}}] [catch {mismatch::subckt "nothing" up_src}]
} -result {2 1 1 1 1 1}

test charge-schedule-settle "the charge deck settles for nsettle comparisons at k = 0 before the measured ones, and measures none of them" -body {
    set c [charge::schedule {0 8 16} 400e-12 850e-12 {440e-12 720e-12}]
    set n $charge::nsettle
    set d [charge::deck header.spice cells.spice . $c 6 0.35 2p]
    list [expr {$n >= 8}] [llength $c] [lsort -unique [lrange $c 0 [expr {$n - 1}]]] [lrange $c $n [expr {$n + 1}]] [lindex $c end] \
        [regexp -all -line {^\.meas tran q\d+ integ} $d] [regexp -line "^\\.meas tran q$n integ" $d] [regexp -line "^\\.meas tran q[expr {$n - 1}] integ" $d] \
        [regexp {\nrun\n[^\n]*\n[^\n]*\necho charge: analysis done\nquit\n\.endc\n} $d]
} -result [list 1 [expr {$charge::nsettle + 8}] {{0 400e-12}} {{0 400e-12} {0 850e-12}} {0 720e-12} 8 1 0 1]

test mismatch-bias-terms "each seed's settled bias as .ic terms of an Xbias, outputs then inner nodes; a missing node fails" -body {
    set log "op_3_vbn = 3.3e-01\nop_3_vbp = 4.48e-01\nop_3_vbd = 0.413\nop_3_vn = 2.7e-01\nop_7_vbn = 0.30\nop_7_vbp = 0.46\nop_7_vbd = 0.40\nop_7_vn = 0.26\n"
    set b [mismatch::bias_terms $log {3 7} {vn}]
    list [dict get $b 3] [lindex [dict get $b 7] 3] [catch {mismatch::bias_terms $log {3 8} {vn}}] [catch {mismatch::bias_terms "op_3_vbn = x" {3} {}}]
} -result {{v(vbn)=3.3e-01 v(vbp)=4.48e-01 v(vbd)=0.413 v(xbias.vn)=2.7e-01} v(xbias.vn)=0.26 1 1}


# ngspice -b runs a deck with .meas lines once more after a .control section that ran it, unless
# the section ends with quit (the same results, twice the processor time)
test mismatch-deck-quit "the mismatch deck runs its transient once: run, the end marker, quit, the section's end" -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] test-mm-[pid]]
    file mkdir $dir
    set c ".subckt bias icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss\nN1 vn vn vss vss nmos_lvt l=80n nfin=1\n.ends\n"
    append c ".subckt dac_unit dn0 dn1 k vbn cp vdd vss\nN1 src vbn vss vss nmos_lvt l=80n nfin=2\n.ends\n"
    append c ".subckt up_src upb vbp cp vdd vss\nN1 drn vbp vdd vdd pmos_lvt l=80n nfin=250\n.ends\n"
    deck::spit [file join $dir cells.spice] $c
    set d [mismatch::deck hdr.spice [file join $dir cells.spice] {1 2} 0.015 6 0.35]
    list [regexp {\.control\nrun\necho mismatch: analysis done\nquit\n\.endc\n\.end\n$} $d] [regexp -all -line {^run$} $d]
} -cleanup { file delete -force $dir } -result {1 1}

set failed [llength [tcltest::cleanupTests 1]]
