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

# The icode law (mismatch::law_steps): a law of 16 currents a seed, I(k) = I0 (k + 1) unless
# changed; the step in LSB is (I(k+1) - I(k)) over the seed's (I(15) - I(0)) / 15.
proc law_line {i0 {change {}}} {
    set iv {}
    for {set k 0} {$k < 16} {incr k} { lappend iv [expr {$i0 * ($k + 1)}] }
    foreach {k x} $change { lset iv $k [expr {[lindex $iv $k] + $i0 * $x}] }
    return $iv
}

test law-monotonic "a rising law with a short step 4 to 5 and a long one 10 to 11: 0.5 and 1.5 LSB, none falling" -body {
    # seed 4: codes 5..10 lose 0.5 I0, so 4 to 5 is 0.5 I0 and 10 to 11 is 1.5 I0; its mean step I0
    set r [mismatch::law_steps [dict create 3 [law_line 0.49e-6] 4 [law_line 0.25e-6 {5 -0.5 6 -0.5 7 -0.5 8 -0.5 9 -0.5 10 -0.5}]]]
    list [near [lindex [dict get $r least] 0] 0.5 1e-9] [lrange [dict get $r least] 1 2] [near [lindex [dict get $r largest] 0] 1.5 1e-9] \
        [lrange [dict get $r largest] 1 2] [dict get $r falling] [dict get $r steps] [dict get $r seeds]
} -result {1 {4 4} 1 {4 10} 0 30 2}

test law-carry "a law that falls at the 7 to 8 carry by half a unit: -0.5556 LSB there, 1.1111 elsewhere" -body {
    # codes 8..15 lose 1.5 I0: the step 7 to 8 is -0.5 I0, the mean step 13.5 I0 / 15 = 0.9 I0
    set fall [law_line 0.49e-6 {8 -1.5 9 -1.5 10 -1.5 11 -1.5 12 -1.5 13 -1.5 14 -1.5 15 -1.5}]
    set r [mismatch::law_steps [dict create 1 [law_line 0.49e-6] 2 $fall]]
    list [near [lindex [dict get $r least] 0] [expr {-0.5 / 0.9}] 1e-9] [lrange [dict get $r least] 1 2] \
        [near [lindex [dict get $r largest] 0] [expr {1 / 0.9}] 1e-9] [lindex [dict get $r largest] 1] [dict get $r falling]
} -result {1 {2 7} 1 2 1}

test law-orders "unequal laws in both orders of the seeds: the same least and largest, each with its seed and code" -body {
    # seed 5: a short step 3 to 4 (+0.4 I0 at 3..15 off by -0.6); seed 9: a long step 11 to 12
    set a [law_line 1e-6 {4 -0.6 5 -0.6 6 -0.6 7 -0.6 8 -0.6 9 -0.6 10 -0.6 11 -0.6 12 -0.6 13 -0.6 14 -0.6 15 -0.6}]
    set b [law_line 1e-6 {12 0.9 13 0.9 14 0.9 15 0.9}]
    set r1 [mismatch::law_steps [dict create 5 $a 9 $b]]
    set r2 [mismatch::law_steps [dict create 9 $b 5 $a]]
    # seed 5: mean step 14.4 / 15 = 0.96, its 3 to 4 step 0.4 / 0.96; seed 9: 15.9 / 15 = 1.06, 1.9 / 1.06
    list [expr {[dict get $r1 least] eq [dict get $r2 least]}] [expr {[dict get $r1 largest] eq [dict get $r2 largest]}] \
        [near [lindex [dict get $r1 least] 0] [expr {0.4 / 0.96}] 1e-9] [lrange [dict get $r1 least] 1 2] \
        [near [lindex [dict get $r1 largest] 0] [expr {1.9 / 1.06}] 1e-9] [lrange [dict get $r1 largest] 1 2] [dict get $r1 falling]
} -result {1 1 1 {5 3} 1 {9 11} 0}

test law-garbled "a missing code, no seed, a garbled, a negative or a missing value, a law that does not rise: errors" -body {
    set good [law_line 1e-6]
    list [catch {mismatch::law_steps [dict create 1 [lrange $good 0 14] 2 $good]}] \
        [catch {mismatch::law_steps [dict create]}] \
        [catch {mismatch::law_steps [dict create 1 [lreplace $good 4 4 abc]]}] \
        [catch {mismatch::law_steps [dict create 1 [lreplace $good 0 0 -1e-6]]}] \
        [catch {mismatch::law_steps [dict create 1 [lreplace $good 6 6 {}]]}] \
        [catch {mismatch::law_steps [dict create 1 [lreverse $good]]}]
} -result {1 1 1 1 1 1}

test law-settle "reads that moved under law_settled of the seed's step give the laws; one that moved more fails, naming its seed and code" -body {
    set b [law_line 1e-6]
    set a $b
    # a move of 0.0005 LSB at icode 3 (the seed's step is 1e-6)
    lset a 3 [expr {[lindex $b 3] - 0.0005e-6}]
    lassign [mismatch::law_settle [dict create 7 [dict create a $a b $b]]] laws worst
    set bad $a
    lset bad 12 [expr {[lindex $b 12] + 0.003e-6}]
    set e [catch {mismatch::law_settle [dict create 7 [dict create a $a b $b] 8 [dict create a $bad b $b]]} msg]
    list [expr {[dict get $laws 7] eq $b}] [near $worst 0.0005 1e-9] $e [regexp {seed 8 at icode 12 has not settled} $msg] \
        [catch {mismatch::law_settle [dict create 7 [dict create a [lrange $a 1 end] b $b]]}]
} -result {1 1 1 1 1}

test law-read "the law's logs: vbn of each code's two reads, the units' probe over 16; a missing or a non-positive value fails" -body {
    set log ""
    for {set k 0} {$k < 16} {incr k} { append log "la_4_$k = [expr {0.2 + 0.01 * $k}]\nlb_4_$k = [expr {0.2001 + 0.01 * $k}]\n" }
    set v [dict get [mismatch::law_vbn $log {4}] 4]
    set ulog ""
    for {set i 0} {$i < 32} {incr i} { append ulog "lu_4_$i = [expr {16e-6 * ($i / 2 + 1)}]\n" }
    set r [dict get [mismatch::law_read $ulog {4}] 4]
    list [llength $v] [near [lindex $v 1] 0.2001 1e-12] [near [lindex $v 2] 0.21 1e-12] [near [lindex [dict get $r b] 15] 16e-6 1e-15] [near [lindex [dict get $r a] 1] 2e-6 1e-15] \
        [catch {mismatch::law_vbn $log {4 5}}] [catch {mismatch::law_read [string map {"lu_4_31 = 0.000256" "lu_4_31 = -1e-6"} $ulog] {4}}] \
        [catch {mismatch::law_read [string map {"lu_4_7 =" "lx_4_7 ="} $ulog] {4}}]
} -result {32 1 1 1 1 1 1 1}

# The law's decks for two seeds, on small cells: the bias's and the units' draws are mismatch::deck's
proc law_cells {dir} {
    set c ".subckt bias icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss\nN1 vn vn vss vss nmos_lvt l=80n nfin=1\nN2 vbn icode0 vn vss nmos_lvt l=20n nfin=1\nCw vn vss {wire_c}\nN3 vbd vbd vdd vdd pmos_lvt l=80n nfin=1\n.ends\n"
    append c ".subckt dac_unit dn0 dn1 k vbn cp vdd vss\nN1 src vbn vss vss nmos_lvt l=80n nfin=2\nN2 cp dn0 src vss nmos_lvt l=20n nfin=4\n.ends\n"
    append c ".subckt up_src upb vbp cp vdd vss\nN1 drn vbp vdd vdd pmos_lvt l=80n nfin=250\n.ends\n"
    deck::spit [file join $dir cells.spice] $c
    return [file join $dir cells.spice]
}
# the text of .subckt NAME in a deck, through its .ends ("" when it has none)
proc block {deck name} {
    set out ""
    set in 0
    foreach line [split $deck \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$in && [lindex $w 0] eq ".subckt" && [lindex $w 1] eq $name} { set in 1 }
        if {$in} {
            append out $line \n
            if {[lindex $w 0] eq ".ends"} { return $out }
        }
    }
    return ""
}
# a bit's PWL points (the deck's text, read as a Tcl list: 0, vdd or F*vdd) at time t, linear
# between them, in units of vdd
proc pwl_at {pts t} {
    foreach {t1 v1} $pts {
        if {![regexp {^(0|vdd|([0-9.]+)\*vdd)$} $v1 -> all f]} { return -code error "a PWL value '$v1'" }
        set x [expr {$v1 eq "0" ? 0.0 : $v1 eq "vdd" ? 1.0 : $f}]
        if {$t1 > $t} { return [expr {$v0 + ($x - $v0) * ($t - $t0) / ($t1 - $t0)}] }
        set t0 $t1; set v0 $x
    }
    return $v0
}

test law-decks "the law's decks for two seeds: each seed's bias and units as mismatch::deck draws them, every code held and read, one bit changing at a time" -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] test-law-[pid]]
    file mkdir $dir
    set cells [law_cells $dir]
    set mm [mismatch::deck hdr.spice $cells {3 11} 0.015 6 0.35]
    set law [mismatch::law_deck hdr.spice $cells {3 11} 0.015 {v(vbn)=0.24 v(xbias.vn)=0.27}]
    set vb [dict create]
    foreach s {3 11} { dict set vb $s [lrepeat 32 0.3] }
    set units [mismatch::units_deck hdr.spice $cells {3 11} 0.015 0.35 $vb]
    set same {}
    foreach s {3 11} {
        lappend same [expr {[block $law bias_s$s] eq [block $mm bias_s$s] && [block $law bias_s$s] ne ""}]
        lappend same [expr {[block $units dac_unit_s${s}_u15] eq [block $mm dac_unit_s${s}_u15] && [block $mm dac_unit_s${s}_u15] ne ""}]
    }
    # the two seeds draw differently; the law deck holds no unit and no up source, the units deck no bias
    lappend same [expr {[block $law bias_s3] ne [string map {bias_s11 bias_s3} [block $law bias_s11]]}]
    lappend same [regexp -all {dac_unit|up_src} $law] [regexp -all {\.subckt bias|up_src} $units]
    # the code at both reads of every code's hold, in the order of law_order; how many bits change
    # from one hold to the next
    set codes {}
    set moved {}
    set was [lindex $mismatch::law_order 0]
    foreach k $mismatch::law_order {
        set te [mismatch::law_tend [lsearch -exact $mismatch::law_order $k]]
        foreach t [list [expr {$te - 0.1 * $mismatch::law_hold}] $te] {
            set c 0
            foreach b {0 1 2 3} {
                regexp -line "^vic$b icode$b 0 pwl\\((.*)\\)$" $law -> pts
                set x [pwl_at $pts $t]
                if {abs($x - round($x)) > 1e-9} { set c "bit $b at $x" ; break }
                incr c [expr {round($x) << $b}]
            }
            lappend codes $c
        }
        set x [expr {$was ^ $k}]
        lappend moved [expr {($x & 1) + (($x >> 1) & 1) + (($x >> 2) & 1) + (($x >> 3) & 1)}]
        set was $k
    }
    set want {}
    foreach k $mismatch::law_order { lappend want $k $k }
    list $same [expr {$codes eq $want}] [lsort -unique [lrange $moved 1 end]] [regexp -all -line {^\.meas tran l[ab]_(3|11)_\d+ find v\(vbn(3|11)\)} $law] [regexp -all -line {^\.meas dc lu_(3|11)_\d+ find i\(vml(3|11)\)} $units] \
        [regexp {\.control\nrun\necho mismatch law: analysis done\nquit\n\.endc\n\.end\n$} $law] [regexp {v\(xb11\.vn\)=0\.27} $law] \
        [catch {mismatch::units_deck hdr.spice $cells {3 12} 0.015 0.35 $vb}]
} -cleanup { file delete -force $dir } -result {{1 1 1 1 1 0 0} 1 1 64 64 1 1 1}

test law-order "the law deck refuses an order of the codes that misses one or holds one twice" -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] test-lawo-[pid]]
    file mkdir $dir
    set cells [law_cells $dir]
    set keep $mismatch::law_order
    set r {}
    foreach order [list [lrange $keep 0 14] [lreplace $keep 3 3 [lindex $keep 4]]] {
        set mismatch::law_order $order
        lappend r [catch {mismatch::law_deck hdr.spice $cells {1} 0.015 {}}]
    }
    set mismatch::law_order $keep
    lappend r [lsort -integer $keep]
} -cleanup { set mismatch::law_order $keep; file delete -force $dir } -result {1 1 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}

test law-units-deck "the units deck holds each read for law_repeat sweep points and reads the last of them" -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] test-lawu-[pid]]
    file mkdir $dir
    set cells [law_cells $dir]
    set v {}; for {set i 0} {$i < 32} {incr i} { lappend v [expr {0.2 + 0.001 * $i}] }
    set d [mismatch::units_deck hdr.spice $cells {2} 0.015 0.35 [dict create 2 $v]]
    set n $mismatch::law_repeat
    regexp -line {^bg2 g2 0 v = pwl\(v\(sel\), (.*)\)$} $d -> pts
    set pts [split [string map {" " ""} $pts] ,]
    list [llength $pts] [near [lindex $pts [expr {2 * ($n * 5 + $n - 1) + 1}]] 0.205 1e-12] [regexp -line "^\\.meas dc lu_2_5 find i\\(vml2\\) at=[expr {6 * $n - 1}]$" $d] \
        [regexp -line "^\\.dc vsel 0 [expr {32 * $n - 1}] 1$" $d] [catch {mismatch::units_deck hdr.spice $cells {2} 0.015 0.35 [dict create 2 [lreplace $v 3 3 x]]}]
} -cleanup { file delete -force $dir } -result [list [expr {64 * $mismatch::law_repeat}] 1 1 1 1]

set failed [llength [tcltest::cleanupTests 1]]
