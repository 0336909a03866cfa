# Tests of the loop deck library (benches/lib/loopdeck.tcl): its measurements (the lock point's
# fit, the charge integral, the output phase of a phase step), the per-band table's reader, the
# reference's edges, and the deck builder's core variants. Run: tclsh tests/test_loopdeck.tcl
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib loopdeck.tcl]
set tmp [file join [file normalize [pwd]] build test_loopdeck]
file mkdir $tmp
configure -tmpdir $tmp

proc near {a b tol} {
    if {abs($a - $b) <= $tol} { return 1 }
    return "got $a, expected $b within $tol"
}

# ---------------------------------------------------------------------------------------------
# fit3: q = c0 + c1 x + c2 k, the lock point -c0 / c1 and the step per unit of k -c2 / c1.

test fit3-1 {an exact plane is returned, and its lock point and step} -body {
    # Q (fC) = 31.5 - 60e9 * x + 1.0 * k: lock at 525 ps for k = 0, 16.67 ps a unit of k.
    set rows {}
    foreach {x k} {0.40e-9 0 0.62e-9 2 0.50e-9 4 0.64e-9 6 0.61e-9 8 0.80e-9 10} {
        lappend rows [list 0 $x $k [expr {31.5 - 60e9 * $x + 1.0 * $k}]]
    }
    lassign [loopdeck::fit3 $rows] c0 c1 c2 rms
    list [near $c0 31.5 1e-9] [near $c1 -60e9 1e-3] [near $c2 1.0 1e-9] [near [expr {-$c0 / $c1}] 525e-12 1e-18] \
        [near [expr {-$c2 / $c1}] 16.6667e-12 1e-16] [expr {$rms < 1e-9}]
} -result {1 1 1 1 1 1}

test fit3-2 {rows in another order give the same fit; a sign of k turned round shows} -body {
    set rows {}
    foreach {x k} {0.40e-9 0 0.62e-9 2 0.50e-9 4 0.64e-9 6 0.61e-9 8} {
        lappend rows [list 0 $x $k [expr {31.5 - 60e9 * $x + 1.0 * $k}]]
    }
    set a [loopdeck::fit3 $rows]
    set b [loopdeck::fit3 [lreverse $rows]]
    set flipped [lmap r $rows {lassign $r t x k q; list $t $x $k [expr {31.5 - 60e9 * $x - 1.0 * $k}]}]
    list [near [lindex $a 1] [lindex $b 1] 1e-3] [near [lindex $a 2] [lindex $b 2] 1e-9] \
        [near [lindex [loopdeck::fit3 $flipped] 2] -1.0 1e-9]
} -result {1 1 1}

test fit3-3 {noise shows in the residual} -body {
    set rows {}
    set s 1
    foreach {x k} {0.40e-9 0 0.62e-9 2 0.50e-9 4 0.64e-9 6 0.61e-9 8 0.55e-9 10} {
        lappend rows [list 0 $x $k [expr {31.5 - 60e9 * $x + 1.0 * $k + 0.5 * $s}]]
        set s [expr {-$s}]
    }
    set rms [lindex [loopdeck::fit3 $rows] 3]
    expr {$rms > 0.2 && $rms < 0.5}
} -result 1

test fit3-4 {too few rows, or an interval that moves with k, fail} -body {
    set few {{0 1e-9 0 1} {0 2e-9 1 2} {0 3e-9 2 3}}
    set tied {{0 1e-9 1 1} {0 2e-9 2 2} {0 3e-9 3 3} {0 4e-9 4 5}}
    list [catch {loopdeck::fit3 $few} m1] [catch {loopdeck::fit3 $tied} m2] [string match *4* $m1] [string match *apart* $m2]
} -result {1 1 1 1}

test fit2-1 {a line, and a flat or short table failing} -body {
    set rows {}
    foreach x {0.40e-9 0.62e-9 0.50e-9 0.64e-9} { lappend rows [list 0 $x 0 [expr {31.5 - 60e9 * $x}]] }
    lassign [loopdeck::fit2 $rows] c0 c1 rms
    list [near [expr {-$c0 / $c1}] 525e-12 1e-18] [expr {$rms < 1e-9}] \
        [catch {loopdeck::fit2 {{0 1e-9 0 1} {0 1e-9 0 2} {0 1e-9 0 3}}}] [catch {loopdeck::fit2 {{0 1e-9 0 1} {0 2e-9 0 2}}}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------------------
# integral: trapezoids with the ends interpolated.

test integral-1 {a ramp and a constant, over part of the samples} -body {
    set ts {0 1 2 3 4}
    list [near [loopdeck::integral $ts {0 1 2 3 4} 0 4] 8.0 1e-12] \
        [near [loopdeck::integral $ts {0 1 2 3 4} 0.5 2.5] 3.0 1e-12] \
        [near [loopdeck::integral $ts {2 2 2 2 2} 1.25 3.75] 5.0 1e-12]
} -result {1 1 1}

test integral-2 {a pulse of current gives its charge, whatever its sign} -body {
    # 4 uA for 0.5 ns inside a window of 4 ns: 2 fC; the negative pulse gives -2 fC.
    set ts {0 1e-9 1e-9 1.5e-9 1.5e-9 4e-9}
    list [near [loopdeck::integral $ts {0 0 4e-6 4e-6 0 0} 0 4e-9] 2e-15 1e-24] \
        [near [loopdeck::integral $ts {0 0 -4e-6 -4e-6 0 0} 0 4e-9] -2e-15 1e-24]
} -result {1 1}

test integral-3 {an interval outside the samples or empty fails} -body {
    list [catch {loopdeck::integral {0 1 2} {0 0 0} -1 1}] [catch {loopdeck::integral {0 1 2} {0 0 0} 1 3}] \
        [catch {loopdeck::integral {0 1 2} {0 0 0} 1 1}]
} -result {1 1 1}

test moment-1 {a down pulse then an up pulse of the same charge: the dip's area, its sign} -body {
    # -4 uA for 0.5 ns from 1 ns, +8 uA for 0.25 ns from 1.5 ns, in a 4 ns window: the charge ramps
    # to -2 fC over 0.5 ns and back to 0 over 0.25 ns; its area is -0.5 - 0.25 = -0.75 fC ns.
    set ts {0 1e-9 1e-9 1.5e-9 1.5e-9 1.75e-9 1.75e-9 4e-9}
    set is {0 0 -4e-6 -4e-6 8e-6 8e-6 0 0}
    list [near [loopdeck::integral $ts $is 0 4e-9] 0.0 1e-24] [near [loopdeck::charge_moment $ts $is 0 4e-9] -0.75e-24 1e-30]
} -result {1 1}

test moment-2 {a charge left over counts to the window's end} -body {
    near [loopdeck::charge_moment {0 1e-9 1e-9 1.5e-9 1.5e-9 4e-9} {0 0 -4e-6 -4e-6 0 0} 0 4e-9] -5.5e-24 1e-30
} -result 1

test filterc-1 {C2 + C3 of the lpf cell at the corner's cfac; a cell without C3 fails} -setup {
    set net [makeFile ".subckt lpf cp vctrl hold vdd vss\nR1 cp nz {965*rfac} m=1\nC1 nz vss {800p*cfac} m=1\nC2 cp vss {10.4p*cfac} m=1\nR2 cp vctrl {1k*rfac} m=1\nC3 vctrl vss {1.6p*cfac} m=1\n.ends\n" f1.spice]
    set old [makeFile ".subckt lpf cp vctrl hold vdd vss\nC2 cp vss {10.4p*cfac} m=1\n.ends\n" f2.spice]
    set hdr [makeFile ".param vdd=0.665\n.param cfac=1.2\n" h.spice]
} -body {
    list [near [loopdeck::filter_c_hf $net $hdr] 14.4e-12 1e-18] [catch {loopdeck::filter_c_hf $old $hdr} m] [string match *C3* $m]
} -result {1 1 1}

# ---------------------------------------------------------------------------------------------
# output_phase: the mean delay of the VCO's edges near each reference edge against the ideal grid.

set f 4.03125e9
set tref 4e-9
# VCO edges at f, delayed by D seconds from time TS on (a phase step of the output).
proc vco_edges {f n ts d} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$i / $f}]
        if {$t >= $ts} { set t [expr {$t + $d}] }
        lappend out $t
    }
    return $out
}

test phase-1 {a clean clock has no phase; a delay of 20 ps after 40 ns reads +20 ps after it} -body {
    set e [vco_edges $f 400 40e-9 20e-12]
    set r [loopdeck::output_phase $e {10e-9 20e-9 60e-9 80e-9} $f $tref]
    list [near [lindex $r 0 1] 0.0 1e-18] [near [lindex $r 1 1] 0.0 1e-18] \
        [near [lindex $r 2 1] 20e-12 1e-18] [near [lindex $r 3 1] 20e-12 1e-18] [expr {[lindex $r 2 0] == 60e-9}]
} -result {1 1 1 1 1}

test phase-2 {an early clock reads negative: the sign follows the delay} -body {
    set e [vco_edges $f 400 40e-9 -15e-12]
    near [lindex [loopdeck::output_phase $e {60e-9} $f $tref] 0 1] -15e-12 1e-18
} -result 1

test phase-3 {half the edges of the window late by 10 ps gives 5 ps, the mean} -body {
    # The step at 60 ns, the reference edge at 60 ns: the window 58..62 ns has half its edges late.
    set e [vco_edges $f 400 60e-9 10e-12]
    near [lindex [loopdeck::output_phase $e {60e-9} $f $tref] 0 1] 5e-12 0.2e-12
} -result 1

test phase-4 {a reference edge the VCO edges do not cover, and garbled input, fail} -body {
    set e [vco_edges $f 100 1 0]
    list [catch {loopdeck::output_phase $e {30e-9} $f $tref}] [catch {loopdeck::output_phase $e {1e-9} $f $tref}] \
        [catch {loopdeck::output_phase {1 x 3} {1} $f $tref}] [catch {loopdeck::output_phase $e {10e-9} 0 $tref}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------------------
# split_at: the split k at given times from the deck's ksum column; step_response's splits and drift.

test split-1 {k read at each time, rounded; a value between two splits or out of range fails} -body {
    set w [dict create time {0 1e-9 2e-9 3e-9 4e-9} ksum {0 0.002 3.0 3.04 16}]
    list [loopdeck::split_at $w {0.5e-9 2e-9 2.9e-9 4e-9}] \
        [catch {loopdeck::split_at $w {1.5e-9}}] \
        [catch {loopdeck::split_at [dict create time {0 1e-9} ksum {17 17}] {0.5e-9}}] \
        [catch {loopdeck::split_at $w {5e-9}}]
} -result {{0 3 3 16} 1 1 1}

# A deck's waveform: a VCO at F from 0, its edges delayed by D1 from TD on and by D2 more from TS
# on (each edge and each fall a 2 ps ramp); the reference high for half of each period TREF from
# 2 ns; ksum at 2 (m + 1) mod 16 within half a period of the reference's edge m.
proc step_wave {f tref td d1 ts d2 tend} {
    set t {}; set osc {}; set refp {}; set ks {}
    for {set i 0} {$i / $f < $tend} {incr i} {
        set e [expr {$i / $f}]
        if {$e >= $td} { set e [expr {$e + $d1}] }
        if {$e >= $ts} { set e [expr {$e + $d2}] }
        foreach {dt v} [list -1e-12 0.0 1e-12 0.7 [expr {0.5 / $f - 1e-12}] 0.7 [expr {0.5 / $f + 1e-12}] 0.0] {
            set x [expr {$e + $dt}]
            lappend t $x; lappend osc $v
            set ph [expr {($x - 2e-9) / $tref}]
            lappend refp [expr {$ph >= 0 && $ph - floor($ph) < 0.5 ? 0.7 : 0.0}]
            set m [expr {int(floor($ph + 0.5))}]
            lappend ks [expr {(2 * ($m + 1)) % 16}]
        }
    }
    return [dict create time $t osc $osc refp $refp ksum $ks]
}

test stepresp-1 {the output's 20 ps step reads +20 ps after it, the splits at the edges, a start drift of 3 ps} -body {
    set f 4.03125e9
    set tref 4e-9
    # the output 3 ps late from 16 ns (between the two edges before the step's time, 14 and 18 ns),
    # 20 ps more from 24 ns: the base is 1.5 ps, the edge at 22 ns reads 1.5 ps, 26 and 30 ns 21.5 ps
    set w [step_wave $f $tref 16e-9 3e-12 24e-9 20e-12 33.5e-9]
    lassign [loopdeck::step_response $w 0.7 $f $tref 21.9e-9 3] ts theta ks kb drift
    list [llength $ts] [near [lindex $theta 0] 1.5e-12 0.1e-12] [near [lindex $theta 1] 21.5e-12 0.1e-12] \
        [near [lindex $theta 2] 21.5e-12 0.1e-12] $ks $kb [near $drift 3e-12 0.1e-12]
} -result {3 1 1 1 {12 14 0} {8 10} 1}

test stepresp-3 {the step's time half a period before a reference edge, as phase_step sets it: the two edges before it are the base} -body {
    set f 4.03125e9
    set tref 4e-9
    # reference edges at 2 + 4m ns; the step's time 20 ns, half a period before the edge at 22 ns:
    # the base is the edges at 14 and 18 ns (splits 8 and 10), not 10 and 14
    set w [step_wave $f $tref 16e-9 3e-12 24e-9 20e-12 33.5e-9]
    lassign [loopdeck::step_response $w 0.7 $f $tref 20e-9 3] ts theta ks kb drift
    list $kb $ks [near $drift 3e-12 0.1e-12] [near [lindex $ts 0] 22e-9 0.05e-9]
} -result {{8 10} {12 14 0} 1 1}

test stepresp-2 {an early output reads negative, and a drift the other way} -body {
    set f 4.03125e9
    set tref 4e-9
    set w [step_wave $f $tref 16e-9 -3e-12 24e-9 -20e-12 33.5e-9]
    lassign [loopdeck::step_response $w 0.7 $f $tref 21.9e-9 3] ts theta ks kb drift
    list [near [lindex $theta 2] -21.5e-12 0.1e-12] [near $drift -3e-12 0.1e-12]
} -result {1 1}

# ---------------------------------------------------------------------------------------------
# ref_edges: the start PHASE0 late at the first comparison and at the second's sequence.

set sctx [dict create tref 4e-9 ftarget 4e9]
set sp [dict create t_first 4e-9 lock_offset 0.5e-9 t_second 7.968e-9 k_second 0 dac_gain 1.0 early_start 0 glitch1 {}]

test edges-1 {first edge after its own lock point, the rest a period apart after the second's (each source edge 10 ps before its crossing)} -body {
    set e [loopdeck::ref_edges $sctx $sp 55e-12 3]
    list [llength $e] [near [lindex $e 0] 4.545e-9 1e-18] [near [lindex $e 1] 8.513e-9 1e-18] [near [lindex $e 2] 12.513e-9 1e-18]
} -result {3 1 1 1}

test edges-2 {the second comparison's split moves its lock point by k units of Tv/16 times the gain} -body {
    set p2 [dict replace $sp k_second 2 dac_gain 0.9]
    near [lindex [loopdeck::ref_edges $sctx $p2 0 2] 1] [expr {7.968e-9 + 0.5e-9 + 2 * 0.9 * 0.25e-9 / 16 - 10e-12}] 1e-18
} -result 1

test edges-3 {an early edge a period before the first when the start-up edges set the PFD} -body {
    set p2 [dict replace $sp early_start 1 glitch1 {0.1e-9}]
    set e [loopdeck::ref_edges $sctx $p2 55e-12 2]
    list [llength $e] [near [lindex $e 0] 0.545e-9 1e-18]
} -result {3 1}

test edges-4 {an early edge before the start-up edges, a second edge a period off, a count of 1 fail} -body {
    set late [dict replace $sp early_start 1 glitch1 {0.54e-9}]
    set far [dict replace $sp t_second 11.968e-9]
    list [catch {loopdeck::ref_edges $sctx $late 55e-12 2}] [catch {loopdeck::ref_edges $sctx $far 0 2}] \
        [catch {loopdeck::ref_edges $sctx $sp 0 1}]
} -result {1 1 1}

# ---------------------------------------------------------------------------------------------
# icode_of_band: the one line of rtl/icode_table.svh.

proc table_root {line} {
    set r [file join $::tmp root[incr ::roots]]
    file mkdir [file join $r rtl]
    deck::spit [file join $r rtl icode_table.svh] "// a table\n$line\n"
    return $r
}
set roots 0

test icode-1 {each band's own code, not another's} -body {
    set r [table_root "localparam logic \[3:0\] ICODE_TABLE \[0:7\] = '{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd15};"]
    lmap b {0 1 4 7} { loopdeck::icode_of_band $r $b }
} -result {3 4 7 15}

test icode-2 {the project's own table reads, eight codes of 0 to 15} -body {
    set codes [lmap b {0 1 2 3 4 5 6 7} { loopdeck::icode_of_band $root $b }]
    list [llength $codes] [expr {[tcl::mathfunc::min {*}$codes] >= 0 && [tcl::mathfunc::max {*}$codes] <= 15}]
} -result {8 1}

test icode-3 {seven codes, a missing line, a band out of range fail} -body {
    set seven [table_root "localparam logic \[3:0\] ICODE_TABLE \[0:7\] = '{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9};"]
    set none [table_root "// nothing"]
    set good [table_root "localparam logic \[3:0\] ICODE_TABLE \[0:7\] = '{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd1};"]
    list [catch {loopdeck::icode_of_band $seven 0} m] [catch {loopdeck::icode_of_band $none 0}] \
        [catch {loopdeck::icode_of_band $good 8}] [string match {*7 codes*} $m]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------------------
# ref_pwl: the reference as explicit edges.

test pwl-1 {each edge 20 ps, high as the loop's pulse (falling at half a period) or half-way to the next edge} -body {
    loopdeck::ref_pwl {1e-9 5e-9 6e-9} 4e-9 20e-12
} -result {pwl(0 0 1.000000e-09 0 1.020000e-09 {vdd} 3.000000e-09 {vdd} 3.020000e-09 0 5.000000e-09 0 5.020000e-09 {vdd} 5.500000e-09 {vdd} 5.520000e-09 0 6.000000e-09 0 6.020000e-09 {vdd} 8.000000e-09 {vdd} 8.020000e-09 0)}

test pwl-2 {edges out of order, too close, or at 0 fail} -body {
    list [catch {loopdeck::ref_pwl {2e-9 1e-9} 4e-9 20e-12}] [catch {loopdeck::ref_pwl {1e-9 1.05e-9} 4e-9 20e-12}] \
        [catch {loopdeck::ref_pwl {0 4e-9} 4e-9 20e-12}]
} -result {1 1 1}

# ---------------------------------------------------------------------------------------------
# core_text: the core's variants from spice/deltatile_core.sp.

set ctx [dict create root $root]

test core-1 {shared supplies: the core as it is, under the deck's name} -body {
    set t [loopdeck::core_text $ctx shared loop]
    list [regexp {\.subckt deltatile_core_deck ref ratio0 .* hold fast phi0 bb clk_out vdd vss\n} $t] \
        [regexp {\nxpd refb phi0 phi1 k0 .* vbn vbp vbd cp bb vdd vss pfddac\n} $t] [regexp {\nxlpf cp vctrl hold fast vdd vss lpf\n} $t]
} -result {1 1 1}

test core-2 {split supplies: each block on its own vdd_BLOCK port, no plain vdd left} -body {
    set t [loopdeck::core_text $ctx split loop]
    set head [lindex [split [string range $t [string first .subckt $t] end] \n] 0]
    list [regexp {clk_out vdd_refbuf vdd_vco vdd_outbuf vdd_mmd vdd_retime vdd_pfddac vdd_lpf vdd_bias vss$} $head] \
        [regexp {\nxvco vctrl band0 band1 band2 osc vdd_vco vss vco\n} $t] [regexp {\nxbias [^\n]* vdd_bias vss bias\n} $t] \
        [regexp {\s vdd\s} [string range $t [string first .subckt $t] end]]
} -result {1 1 1 0}

test core-3 {held pump: the pump's output and the filter's input on two ports} -body {
    set t [loopdeck::core_text $ctx shared held]
    list [regexp {clk_out vdd cp_pump cp_filter vss\n} $t] [regexp {\nxpd [^\n]* vbd cp_pump bb vdd vss pfddac\n} $t] \
        [regexp {\nxlpf cp_filter vctrl hold fast vdd vss lpf\n} $t]
} -result {1 1 1}

test core-4 {the blocks list names every supply of a split deck} -body {
    loopdeck::blocks
} -result {refbuf vco outbuf mmd retime pfddac lpf bias logic}

test core-5 {a core with a block the builder does not know fails} -body {
    set r [file join $tmp badroot]
    file mkdir [file join $r spice]
    deck::spit [file join $r spice deltatile_core.sp] ".subckt deltatile_core ref vdd vss\nxnew ref y vdd vss thing\n.ends\n"
    list [catch {loopdeck::core_text [dict create root $r] shared loop} m] [string match *xnew* $m]
} -result {1 1}

# ---------------------------------------------------------------------------------------------
# mmd_ic: the divider's ratio gates closed on the bits of N at the start.

set mmd_cells ".subckt div23 clk mi p tgp tgn o m mb vdd vss\nNT1 pl tgn p vss nmos_lvt l=20n nfin=1\nNT2 pl tgp p vdd pmos_lvt l=20n nfin=1\n.ends\n.subckt mmd_last clk p r4 m vdd vss\nNA31 a a_y vdd vdd pmos_lvt l=20n nfin=1\nNI3 ab a vdd vdd pmos_lvt l=20n nfin=1\nNT1 pl a p vss nmos_lvt l=20n nfin=1\n.ends\n"
set mmd_top ".subckt mmd clk ratio0 ratio1 ratio2 ratio3 ratio4 div vdd vss\nX0 clk m1 ratio0 mb1 m1 o0 m0 mb0 vdd vss div23\nX1 o0 m2 ratio1 mb1 m1 o1 m1 mb1 vdd vss div23\nX2 o1 m3 ratio2 mb2 m2 o2 m2 mb2 vdd vss div23\nX3 o2 ratio3 ratio4 m3 vdd vss mmd_last\n.ends\n"
# The value that mmd_ic sets on NODE, from its .ic line.
proc ic_of {line node} {
    if {![regexp " v\\([string map {. \\.} $node]\\)=(\\S+)" " [string range $line 4 end]" -> v]} { return none }
    return $v
}

test mmdic-1 {channel 24 (11000): only mmd_last's latch holds a 1; every gate closed} -setup {
    set net [makeFile $mmd_cells m1.spice]
    set top [makeFile $mmd_top m1.sp]
} -body {
    set l [loopdeck::mmd_ic xcore.xmmd. 24 0.7 $net $top]
    lmap n {x0.pl x1.pl x2.pl x3.pl m1 mb1 m2 mb2 x3.a x3.ab x3.a_y} { ic_of $l xcore.xmmd.$n }
} -result {0 0 0 0.7 0 0.7 0 0.7 0 0.7 0.7}

test mmdic-2 {channel 13 (01101) and 18 (10010): each bit on its own cell, in the ring deck's names} -setup {
    set net [makeFile $mmd_cells m2.spice]
    set top [makeFile $mmd_top m2.sp]
} -body {
    set a [loopdeck::mmd_ic xmmd. 13 0.665 $net $top]
    set b [loopdeck::mmd_ic xmmd. 18 0.665 $net $top]
    list [lmap n {x0.pl x1.pl x2.pl x3.pl} { ic_of $a xmmd.$n }] [lmap n {x0.pl x1.pl x2.pl x3.pl} { ic_of $b xmmd.$n }] [ic_of $a xcore.xmmd.x0.pl]
} -result {{0.665 0 0.665 0.665} {0 0.665 0 0} none}

test mmdic-3 {a ratio out of range, a cell without a named node, a divider drawn otherwise fail} -setup {
    set net [makeFile $mmd_cells m3.spice]
    set top [makeFile $mmd_top m3.sp]
    set noay [makeFile [string map {{NA31 a a_y vdd} {NA31 a a_z vdd}} $mmd_cells] m4.spice]
    set other [makeFile [string map {{X2 o1 m3 ratio2 mb2 m2} {X2 o1 m3 ratio2 m2 mb2}} $mmd_top] m4.sp]
} -body {
    list [catch {loopdeck::mmd_ic xmmd. 7 0.7 $net $top}] [catch {loopdeck::mmd_ic xmmd. 32 0.7 $net $top}] \
        [catch {loopdeck::mmd_ic xmmd. 24.5 0.7 $net $top}] [catch {loopdeck::mmd_ic xmmd. 24 0.7 $noay $top} m1] \
        [string match *a_y* $m1] [catch {loopdeck::mmd_ic xmmd. 24 0.7 $net $other}] [catch {loopdeck::mmd_ic xmmd. 24 0 $net $top}]
} -result {1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# deck: the filter's start. cp and vctrl (C2, C3) at the between-comparison voltage vctrl_lock, C1's
# node nz at vctrl0; with the pump held, both at vctrl0. vctrl_lock and vctrl0 differ, so a swap shows.

set dctx [dict create root $root includes {} vdd 0.7 tref 4e-9 tmax 4.96e-12 options ".options klu" \
    nint 16 fword 8192 netlist [makeFile $mmd_cells dctx.spice]]
set dp [dict create vctrl0 0.40465 vctrl_lock 0.40502 band 4 icode 6 early_start 0 glitch1 {} \
    t_first 4.5e-9 lock_offset 0.53e-9 bias_ic {v(xcore.vbn)=0.3}]

test deck-1 {the loop's filter: nz at vctrl0, cp and vctrl at vctrl_lock} -body {
    set t [loopdeck::deck $dctx $dp loop 10e-9 -ref_edges {5e-9 9e-9}]
    list [regexp -line {^\.ic v\(xcore\.vctrl\)=0\.40502 v\(xcore\.xlpf\.nz\)=0\.40465 v\(xcore\.cp\)=0\.40502 v\(xcore\.xlpf\.nf\)=0\.40502 v\(xcore\.xlpf\.fastb\)=0\.7$} $t] \
        [llength [regexp -all -inline {xlpf\.nz\)=} $t]]
} -result {1 1}

test deck-2 {the held pump: vctrl and nz at vctrl0, cp a source} -body {
    set t [loopdeck::deck $dctx $dp probe 10e-9 -ref_edges {5e-9 9e-9} -pump held]
    list [regexp -line {^\.ic v\(xcore\.vctrl\)=0\.40465 v\(xcore\.xlpf\.nz\)=0\.40465 v\(xcore\.xlpf\.nf\)=0\.40465 v\(xcore\.xlpf\.fastb\)=0\.7$} $t] \
        [regexp -line {^vpump cp_pump 0 0\.40465$} $t] [regexp {0\.40502} $t]
} -result {1 1 0}

test deck-3 {a preset without vctrl_lock fails rather than start the filter anywhere} -body {
    list [catch {loopdeck::deck $dctx [dict remove $dp vctrl_lock] loop 10e-9 -ref_edges {5e-9 9e-9}}]
} -result {1}

test deck-4 {the sensed pump: the loop's filter start on both sides of a 0 V source from the pump to the filter} -body {
    set t [loopdeck::deck $dctx $dp loop 10e-9 -ref_edges {5e-9 9e-9} -pump sense]
    list [regexp -line {^\.ic v\(xcore\.vctrl\)=0\.40502 v\(xcore\.xlpf\.nz\)=0\.40465 v\(cp_pump\)=0\.40502 v\(cp_filter\)=0\.40502 v\(xcore\.xlpf\.nf\)=0\.40502 v\(xcore\.xlpf\.fastb\)=0\.7$} $t] \
        [regexp -line {^vpump cp_pump cp_filter 0$} $t] [regexp -line {^vfilter } $t] [regexp -line { cp_pump cp_filter 0 deltatile_core_deck$} $t] \
        [catch {loopdeck::deck $dctx $dp loop 10e-9 -ref_edges {5e-9 9e-9} -pump probe}]
} -result {1 1 0 1 1}

# phase_steps: the runs side by side share the run folder's one loop.vvp, so runs that need other
# logic (another band, another channel) fail before anything is compiled or run.

test phasesteps-logic {two runs of other bands, or of other channels, are refused; nothing compiled} -setup {
    set d [file join $tmp phasesteps]
    file delete -force $d
    file mkdir $d
    set pctx [dict replace $dctx dir $d header [makeFile ".param vdd=0.7\n" ps_header.spice]]
} -body {
    set a [catch {loopdeck::phase_steps $pctx [list [list -preset $dp -name a] [list -preset [dict replace $dp band 5] -name b]]} ma]
    set b [catch {loopdeck::phase_steps $pctx [list [list -preset $dp -name a] [list -preset $dp -frac 16.5 -name b]]} mb]
    list $a [string match "*different logic (N, F and band 16 8192 4, then 16 8192 5)*loop.vvp" $ma] \
        $b [string match "*different logic (N, F and band 16 8192 4, then 16 32768 4)*" $mb] [file exists [file join $d loop.vvp]] \
        [loopdeck::logic_key $pctx $dp]
} -result {1 1 1 1 0 {16 8192 4}}

# ---------------------------------------------------------------------------------------------
# The logic's reset (loopdeck::reset_pwl): rst_n high at t = 0, a fall after it, then the release.

test reset-1 {the reset starts high, falls from 10 ps to 30 ps and is released from 0.30 to 0.32 ns} -body {
    list [loopdeck::reset_pwl 10e-12 0.3e-9 20e-12] \
        [loopdeck::reset_pwl $loopdeck::reset_assert $loopdeck::reset_release $loopdeck::reset_edge]
} -result {{pwl(0 {vdd} 1e-11 {vdd} 3e-11 0 3e-10 0 3.2e-10 {vdd})} {pwl(0 {vdd} 1e-11 {vdd} 3e-11 0 3e-10 0 3.2e-10 {vdd})}}

test reset-2 {a fall at or before t = 0, a release before the fall ends, a garbled or empty time fail} -body {
    list [catch {loopdeck::reset_pwl 0 0.3e-9 20e-12} m1] [string match {*after t = 0*} $m1] \
        [catch {loopdeck::reset_pwl -5e-12 0.3e-9 20e-12}] \
        [catch {loopdeck::reset_pwl 0.29e-9 0.3e-9 20e-12}] \
        [catch {loopdeck::reset_pwl 10e-12 0.3e-9 0}] \
        [catch {loopdeck::reset_pwl 10p 0.3e-9 20e-12}] [catch {loopdeck::reset_pwl "" 0.3e-9 20e-12}]
} -result {1 1 1 1 1 1 1}

test reset-3 {the loop deck's reset source is that text (a run from uic), no source that starts low} -body {
    set t [loopdeck::deck $dctx $dp loop 10e-9 -ref_edges {5e-9 9e-9}]
    list [regexp -line {^vrst rstsrc 0 pwl\(0 \{vdd\} 1e-11 \{vdd\} 3e-11 0 3e-10 0 3\.2e-10 \{vdd\}\)$} $t] \
        [llength [regexp -all -line -inline {^vrst } $t]] [regexp -line {^\.tran .* uic$} $t]
} -result {1 1 1}

# The start state of the logic under the loop deck's own reset, bridges and d_cosim model: the
# deck's reset, adc_bridge, d_cosim, dac_bridge and logic lines, with the clocks and bb held at
# 0 V, from uic as the deck starts, the whole logic compiled at channel 24 with band 6 by loopdeck::compile
# (rtl/ctrl_cosim.sv), run by ngspice. After the fall (and before the release, with no clock
# edge) the codes at the bridges' outputs must be the reset's: ratio 24, band 6, its icode from the
# per-band table, hold 0, k 0. A reset that never falls (rst_n high throughout), run from an
# operating point, leaves every code at 0 (registers at x), and the same check must find it; from
# uic the bridge's first value, 0, resets the logic at t = 0 even then, the edge from x that the
# deck's own fall now follows. iverilog or ngspice missing fails the test.
proc reset_start_codes {dir name vrst {start uic}} {
    global dctx dp root
    set t [loopdeck::deck $dctx $dp loop 10e-9 -ref_edges {5e-9 9e-9}]
    set keep {}
    foreach line [split $t \n] {
        if {[regexp {^(\.model (adcb|dacb|logic) |aadc |alogic |adac )} $line]} { lappend keep $line }
    }
    if {[llength $keep] != 6} { error "the deck has [llength $keep] of its six bridge and logic lines" }
    set deck "* the loop deck's reset and logic\n.param vdd=0.7\nvref ref 0 0\nvphi phi0 0 0\nvbb bb 0 0\n$vrst\n"
    append deck "[join $keep \n]\n"
    set outs {}
    foreach b {4 3 2 1 0} { lappend outs a_r$b }
    for {set b 15} {$b >= 0} {incr b -1} { lappend outs a_k$b }
    foreach b {2 1 0} { lappend outs a_b$b }
    foreach b {3 2 1 0} { lappend outs a_i$b }
    lappend outs a_hold a_fast a_locked a_calf
    foreach n $outs { append deck "rl_$n $n 0 100k\n" }
    append deck ".tran 1p 0.28n[expr {$start eq "uic" ? " uic" : ""}]\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append deck "wrdata $name.dat [join [lmap n $outs {string cat v( $n )}]]\nquit\n.endc\n.end\n"
    file mkdir $dir
    set here [pwd]
    cd $dir
    try {
        loopdeck::compile [dict merge $dctx [dict create dir [pwd] nint 24 fword 0]] [dict merge $dp {band 6}]
        deck::spit $name.sp $deck
        set log [exec ngspice -b $name.sp 2>@1]
    } finally {
        cd $here
    }
    set f [open [file join $dir $name.dat]]
    set names [regexp -all -inline {\S+} [gets $f]]
    set rows {}
    while {[gets $f line] >= 0} { lappend rows [regexp -all -inline {\S+} $line] }
    close $f
    if {[llength $rows] < 10} { error "the run wrote [llength $rows] rows: $log" }
    # the codes at 0.25 ns: a bridge's 1 is 0 V (the complement), each bit read to 0.1 V
    set row {}
    foreach r $rows { if {[lindex $r 0] <= 0.25e-9} { set row $r } }
    set code {}
    foreach group {{r 4 0} {b 2 0} {i 3 0} {k 15 0}} {
        lassign $group g hi lo
        set v 0
        for {set b $hi} {$b >= $lo} {incr b -1} {
            set x [lindex $row [lsearch -exact $names v(a_$g$b)]]
            if {$x > 0.6} { set bit 0 } elseif {$x < 0.1} { set bit 1 } else { return "$g$b at [format %.3f $x] V" }
            set v [expr {2 * $v + $bit}]
        }
        lappend code $v
    }
    set x [lindex $row [lsearch -exact $names v(a_hold)]]
    lappend code [expr {$x > 0.6 ? 0 : ($x < 0.1 ? 1 : "u")}]
    return $code
}

# The reset's codes: band 6's icode is the per-band table's (loopdeck::icode_of_band).
set reset_codes [list 24 6 [loopdeck::icode_of_band $root 6] 0 0]

test reset-4 {under the deck's reset the logic starts at the reset's codes: ratio 24, band 6, the table's icode for band 6, k 0, hold 0} -body {
    set d [file join $tmp reset_cosim]
    set t [loopdeck::deck $dctx $dp loop 10e-9 -ref_edges {5e-9 9e-9}]
    regexp -line {^vrst .*$} $t vrst
    expr {[reset_start_codes $d rst_deck $vrst] eq $reset_codes ? "the reset's codes" : "not the reset's codes"}
} -result {the reset's codes}

test reset-5 {a reset that never falls, from an operating point, leaves the codes at 0, and the check finds it} -body {
    set d [file join $tmp reset_cosim]
    set none [reset_start_codes $d rst_none "vrst rstsrc 0 {vdd}" op]
    list $none [expr {$none ne $reset_codes}]
} -result {{0 0 0 0 0} 1}

test reset-6 {from uic the bridge's first value resets the logic at t = 0 even under a reset that never falls} -body {
    expr {[reset_start_codes [file join $tmp reset_cosim] rst_none_uic "vrst rstsrc 0 {vdd}"] eq $reset_codes ? "the reset's codes" : "not the reset's codes"}
} -result {the reset's codes}

# ---------------------------------------------------------------------------------------------
# The model's fit from the loop's own run: the band's curve, the filter, the pump's charge law.

test curve-1 {points nearer than 10 mV to a nearer one drop; the rest ascend in vctrl} -body {
    set pts {{0.3962 4.0385e9} {0.3562 3.6878e9} {0.3954 4.0312e9} {0.4354 4.38e9}}
    loopdeck::band_curve $pts 0.3954
} -result {{0.3562 0.3954 0.4354} {3687800000.0 4031200000.0 4380000000.0}}

test curve-2 {two points left, a frequency that falls, a garbled point fail} -body {
    list [catch {loopdeck::band_curve {{0.3962 4.0385e9} {0.3954 4.0312e9} {0.4354 4.38e9}} 0.3954} m1] [string match {*2 points*} $m1] \
        [catch {loopdeck::band_curve {{0.30 4.1e9} {0.35 4.0e9} {0.40 4.2e9}} 0.35} m2] [string match {*does not rise*} $m2] \
        [catch {loopdeck::band_curve {{0.30 4.1e9} {0.35} {0.40 4.2e9}} 0.35}] [catch {loopdeck::band_curve {{0.30 4.1e9} {0.35 abc} {0.40 4.2e9}} 0.35}]
} -result {1 1 1 1 1 1}

test lpf-1 {the filter's five elements at the corner's factors; a missing factor or element fails} -setup {
    set net [makeFile ".subckt lpf cp vctrl hold fast vdd vss\nR1 cp nz {965*rfac} m=1\nC1 nz vss {800p*cfac} m=1\nC2 cp vss {10.4p*cfac} m=1\nR2 cp vctrl {1k*rfac} m=1\nC3 vctrl vss {1.6p*cfac} m=1\nR5 cp nf {230*rfac} m=1\n.ends\n" l1.spice]
    set bad [makeFile ".subckt lpf cp vctrl hold fast vdd vss\nR1 cp nz {965*rfac} m=1\nC1 nz vss {800p*cfac} m=1\nC2 cp vss {10.4p*cfac} m=1\n.ends\n" l2.spice]
    set hdr [makeFile ".param vdd=0.735\n.param rfac=0.8\n.param cfac=1.2\n" lh.spice]
    set nor [makeFile ".param vdd=0.735\n.param cfac=1.2\n" lh2.spice]
} -body {
    set v [loopdeck::lpf_values $net $hdr]
    list [near [dict get $v r1_ohm] 772.0 1e-9] [near [dict get $v c1_f] 960e-12 1e-21] [near [dict get $v c2_f] 12.48e-12 1e-21] \
        [near [dict get $v r2_ohm] 800.0 1e-9] [near [dict get $v c3_f] 1.92e-12 1e-21] \
        [catch {loopdeck::lpf_values $bad $hdr} m] [string match *R2* $m] [catch {loopdeck::lpf_values $net $nor} m2] [string match *rfac* $m2]
} -result {1 1 1 1 1 1 1 1 1}

# A pump's current of known charge law, on a 1 ps grid: per comparison, the units on phi0 from
# phi0, the k units from phi0 + G Tv, the sixteen together I16 until the reference edge, then the
# up source IUP for TUP; a comparison's interval is L + k Tv / 16 + its own offset.
proc law_wave {g l i16 iup tup tv offsets {bendq 0.0}} {
    set times {}; set cur {}
    set comps {}
    set tref 4e-9
    set n 0
    foreach {k off} $offsets {
        set tr [expr {4e-9 + $n * $tref}]
        set tp0 [expr {$tr - ($l + $k * $tv / 16.0 + $off)}]
        set tk [expr {$tp0 + $g * $tv}]
        set tp1 [expr {$tp0 + $tv}]
        lappend comps [list $tr $tp0 $tp1 $k]
        for {set t [expr {$tr - $tref / 2.0}]} {$t < $tr + $tref / 2.0 - 0.5e-12} {set t [expr {$t + 1e-12}]} {
            set i 0.0
            if {$t >= $tp0 && $t < $tr} { set i [expr {-($t >= $tk ? 16 : 16 - $k) * $i16 / 16.0}] }
            # a bend: a charge of BENDQ k (16 - k) / 64 spread over the first 10 ps after phi0
            if {$t >= $tp0 && $t < $tp0 + 10e-12} { set i [expr {$i + $bendq * $k * (16 - $k) / 64.0 / 10e-12}] }
            if {$t >= $tr && $t < $tr + $tup} { set i $iup }
            lappend times $t; lappend cur $i
        }
        incr n
    }
    # one sample more, so that the last period lies inside the waveform
    lappend times [expr {$tr + $tref / 2.0 + 1e-12}]; lappend cur 0.0
    return [list $times $cur $comps]
}
set tv_l [expr {1.0 / 4.03125e9}]
set offs {0 30e-12 2 -20e-12 4 10e-12 6 0 8 25e-12 10 -15e-12 12 5e-12 14 -30e-12 0 -10e-12 2 20e-12 4 0 6 15e-12 8 -25e-12 10 10e-12 12 -5e-12 14 30e-12}

test law-1 {an over-cancelling DAC (1.05) with its lock point, current and up pulse read back} -body {
    lassign [law_wave 1.05 520e-12 60e-6 70e-6 450e-12 $tv_l $offs] t i c
    set r [loopdeck::charge_law $t $i $c $tv_l 4e-9]
    # the lock point: the up charge 70 uA x 450 ps over 60 uA, less the k = 0 units' own: 525 ps
    list [near [dict get $r dac_gain] 1.05 5e-3] [near [dict get $r lock_s] 525e-12 0.3e-12] [near [dict get $r i16] 60e-6 1e-9] \
        [near [dict get $r iup] 70e-6 1e-9] [near [dict get $r tup] 450e-12 1.5e-12] [near [dict get $r i_fit] 60e-6 1.5e-6] \
        [dict get $r bend_k] [expr {[lindex [lsort -real [lmap b [dict get $r bend_units] {expr {abs($b)}}]] end] < 0.06}]
} -result {1 1 1 1 1 1 {0 2 4 6 8 10 12 14} 1}

test law-2 {an under-cancelling DAC reads below 1, the sign kept; a bend shows at mid-split} -body {
    lassign [law_wave 0.95 520e-12 60e-6 70e-6 450e-12 $tv_l $offs] t i c
    set r [loopdeck::charge_law $t $i $c $tv_l 4e-9]
    lassign [law_wave 1.0 520e-12 60e-6 70e-6 450e-12 $tv_l $offs 0.5e-15] t i c
    set b [loopdeck::charge_law $t $i $c $tv_l 4e-9]
    # the bend: a charge of k (16 - k) / 64 x 0.5 fC, less its line in k, read in units of Iu Tv
    set b8 [lindex [dict get $b bend_units] 4]
    set b0 [lindex [dict get $b bend_units] 0]
    list [near [dict get $r dac_gain] 0.95 5e-3] [expr {$b8 > 0.1 && $b0 < -0.1}] [near [dict get $b dac_gain] 1.0 0.03]
} -result {1 1 1}

test law-3 {one split only, too few comparisons, phi1 at the reference edge, no up pulse end fail} -body {
    lassign [law_wave 1.0 520e-12 60e-6 70e-6 450e-12 $tv_l {4 0 4 10e-12 4 -10e-12 4 5e-12 4 0 4 3e-12 4 -3e-12 4 1e-12}] t i c
    set e1 [catch {loopdeck::charge_law $t $i $c $tv_l 4e-9} m1]
    lassign [law_wave 1.0 520e-12 60e-6 70e-6 450e-12 $tv_l $offs] t i c
    set e2 [catch {loopdeck::charge_law $t $i [lrange $c 0 6] $tv_l 4e-9} m2]
    set late [lmap x $c {lset x 2 [expr {[lindex $x 0] - 50e-12}]}]
    set e3 [catch {loopdeck::charge_law $t $i $late $tv_l 4e-9} m3]
    lassign [law_wave 1.0 520e-12 60e-6 70e-6 2.1e-9 $tv_l $offs] t i c
    set e4 [catch {loopdeck::charge_law $t $i $c $tv_l 4e-9} m4]
    list $e1 [string match {*no gain*} $m1] $e2 [string match {*8 or more*} $m2] $e3 [string match {*under 70 ps*} $m3] $e4 [string match {*does not end*} $m4]
} -result {1 1 1 1 1 1 1 1}

test law-4 {a comparison that lost a reset race (40 fC more down charge) is left out and listed; the gain stands} -body {
    lassign [law_wave 1.05 520e-12 60e-6 70e-6 450e-12 $tv_l $offs] t i c
    # 40 fC more down charge over the 2 ns after the reference edge of the fifth comparison
    set tr5 [lindex $c 4 0]
    set i [lmap x $t y $i {expr {$x >= $tr5 + 500e-12 && $x < $tr5 + 1.5e-9 ? $y - 40e-6 : $y}}]
    set r [loopdeck::charge_law $t $i $c $tv_l 4e-9]
    set o [dict get $r outliers]
    list [llength $o] [near [lindex $o 0 0] $tr5 1e-15] [expr {[lindex $o 0 1] < -35e-15}] [near [dict get $r dac_gain] 1.05 5e-3] \
        [llength [dict get $r rows]] [catch {loopdeck::charge_law $t $i $c $tv_l 4e-9 1e-18} m] [string match {*depart*} $m]
} -result {1 1 1 1 15 1 1}

# ---------------------------------------------------------------------------------------------
# benches/lib/frac_model.py: the model's sideband at the loop's channel from a fit of the loop's run.

proc fit_json {path changes} {
    set fit [dict create corner "\"tt\"" source "\"test\"" frac 16.125 band 4 icode 6 vc_lo 0.1594 vc_hi 0.5912 \
        curve_v {[0.3, 0.4, 0.5]} curve_f {[3.2e9, 4.0e9, 4.8e9]} i16_a 60e-6 iup_a 60e-6 tup_s 500e-12 lock_s 530e-12 \
        dac_gain 1.05 bend_k {[0, 16]} bend_units {[0, 0]} r1_ohm 965 c1_f 800e-12 c2_f 10.4e-12 r2_ohm 1000 c3_f 1.6e-12 \
        splits "\[[join [lrepeat 8 2 4 6 8 10 12 14 0] {, }]\]"]
    foreach {k v} $changes { if {$v eq "-"} { dict unset fit $k } else { dict set fit $k $v } }
    set parts {}
    dict for {k v} $fit { lappend parts "\"$k\": $v" }
    set h [open $path w]; puts $h "\{[join $parts {, }]\}"; close $h
    return $path
}
proc model_dbc {path} {
    set out [exec python3 [file join $::root benches lib frac_model.py] $path]
    if {![regexp -line {^frac_sideband_model_dbc = (\S+)$} $out -> v]} { error "no figure: $out" }
    return $v
}

test model-1 {the sideband follows the DAC's error: 10 % against 5 % about 5.5 dB, 0.90 near 1.10, an exact DAC far below} -body {
    # (the model's null lies near 0.993, where the units on phi1 start the VCO's own period
    # after phi0: 1.05 and 1.10 are 0.057 and 0.107 from it, 5.5 dB apart)
    set a [model_dbc [fit_json [file join $tmp m1.json] {}]]
    set b [model_dbc [fit_json [file join $tmp m2.json] {dac_gain 1.10}]]
    set c [model_dbc [fit_json [file join $tmp m3.json] {dac_gain 0.90}]]
    set d [model_dbc [fit_json [file join $tmp m4.json] {dac_gain 1.0}]]
    list [near [expr {$b - $a}] 5.5 1.0] [near $c $b 1.5] [expr {$d < $a - 12}] [expr {$a < -40 && $a > -60}]
} -result {1 1 1 1}

test model-2 {a missing key, a curve that falls, splits that are not the model's fail} -body {
    set e1 [catch {exec python3 [file join $root benches lib frac_model.py] [fit_json [file join $tmp m5.json] {dac_gain -}]} m1]
    set e2 [catch {exec python3 [file join $root benches lib frac_model.py] [fit_json [file join $tmp m6.json] {curve_f {[3.2e9, 4.9e9, 4.8e9]}}]} m2]
    set e3 [catch {exec python3 [file join $root benches lib frac_model.py] [fit_json [file join $tmp m7.json] [list splits "\[[join [lrepeat 8 2 4 6 8 10 12 0 14] {, }]\]"]]} m3]
    set e4 [catch {exec python3 [file join $root benches lib frac_model.py] [fit_json [file join $tmp m8.json] {dac_gain "\"x\""}]} m4]
    list $e1 [string match {*no dac_gain*} $m1] $e2 [string match {*rise*} $m2] $e3 [string match {*splits*} $m3] $e4 [string match {*FAIL*} $m4]
} -result {1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------

# loopdeck::lpf_body, the lpf cell's subcircuit text that loopdeck::filter_c_hf and
# loopdeck::lpf_values read the filter's elements from: the cell's own lines and no other's, the
# names in any case, a netlist without the cell failing, and both readers' figures through it
# (known answers: C2 + C3, and the five elements, at the factors).
set cell ".subckt lpf cp vctrl hold vdd vss\nR1 cp nz {965*rfac} m=1\nC1 nz vss {800p*cfac} m=1\nC2 cp vss {10.4p*cfac} m=1\nR2 cp vctrl {1k*rfac} m=1\nC3 vctrl vss {1.6p*cfac} m=1\n.ends\n"
# another cell before and after, each with a C2 and C3 of other values
set other1 ".subckt pfd a b vdd vss\nC2 a vss {3p*cfac} m=1\nC3 b vss {7p*cfac} m=1\n.ends\n"
set other2 ".subckt lpf_x cp vss\nC2 cp vss {99p*cfac} m=1\n.ends\n"

test lpfbody-own-lines {the lpf cell's lines from .subckt to before .ends, none of the cells around it} -setup {
    set net [makeFile "* netlist\n$other1$cell$other2" n1.spice]
} -body {
    set b [loopdeck::lpf_body $net]
    list [string match "\n.subckt lpf cp vctrl *" $b] [regexp -line {^C3 vctrl vss \{1.6p\*cfac\} m=1$} $b] \
        [string match *3p* $b] [string match *99p* $b] [string match *.ends* $b] [regexp -all -line {^[RC]\d} $b]
} -result {1 1 0 0 0 5}

test lpfbody-case {.SUBCKT LPF and .ENDS in capitals are found as well} -setup {
    set net [makeFile [string map {.subckt .SUBCKT lpf LPF .ends .ENDS} $cell] n2.spice]
} -body {
    regexp -all -line {^[RC]\d} [loopdeck::lpf_body $net]
} -result 5

test lpfbody-missing {no lpf cell (only one whose name begins lpf_): an error naming the netlist; no .ends: an empty text} -setup {
    set none [makeFile "* netlist\n$other2" n3.spice]
    set open [makeFile [string map {.ends\n {}} $cell] n4.spice]
} -body {
    list [catch {loopdeck::lpf_body $none} m] [string match "*no .subckt lpf in*n3.spice" $m] [loopdeck::lpf_body $open]
} -result {1 1 {}}

test lpfbody-readers {filter_c_hf: (10.4 + 1.6) pF x cfac 1.2 beside other cells; lpf_values the five at rfac 0.9, cfac 1.2} -setup {
    set net [makeFile "$other1$cell$other2" n5.spice]
    set hdr [makeFile ".param vdd=0.665\n.param rfac=0.9\n.param cfac=1.2\n" h5.spice]
} -body {
    set v [loopdeck::lpf_values $net $hdr]
    list [near [loopdeck::filter_c_hf $net $hdr] 14.4e-12 1e-18] [near [dict get $v r1_ohm] 868.5 1e-9] \
        [near [dict get $v c1_f] 960e-12 1e-18] [near [dict get $v c2_f] 12.48e-12 1e-20] \
        [near [dict get $v r2_ohm] 900.0 1e-9] [near [dict get $v c3_f] 1.92e-12 1e-20]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# context: the channel's figures and the largest time step, a fraction of the VCO period.

test context-tmax {channel 16+1/8: 4.03125 GHz, a largest step of Tv / 50 by default (4.9612 ps), Tv / 35 asked (7.0875 ps); channel 24 at Tv / 30, 5.5556 ps} -setup {
    set hdr [makeFile ".param vdd=0.7\n" hc.spice]
    set net [makeFile "* cells\n" nc.spice]
} -body {
    set d [file join $tmp ctx]
    set c [loopdeck::context -header $hdr -netlist $net -dir $d -frac 16.125 -root $root]
    set c35 [loopdeck::context -header $hdr -netlist $net -dir $d -frac 16.125 -root $root -steps 35]
    set c24 [loopdeck::context -header $hdr -netlist $net -dir $d -frac 24.0 -root $root -steps 30]
    list [near [dict get $c ftarget] 4.03125e9 1e-3] [near [dict get $c tmax] 4.96124e-12 1e-17] \
        [near [dict get $c35 tmax] 7.08749e-12 1e-17] [near [dict get $c24 tmax] 5.55556e-12 1e-17] \
        [dict get $c nint] [dict get $c fword] [dict get $c24 nint] [dict get $c24 fword]
} -result {1 1 1 1 16 8192 24 0}

test context-shipped {the decks' largest step as shipped: a fiftieth of the VCO period} -body {
    set loopdeck::steps_per_period
} -result 50

test context-steps-garbled {a step count that is no whole number, or out of 20 to 400, fails} -setup {
    set hdr [makeFile ".param vdd=0.7\n" hc4.spice]
    set net [makeFile "* cells\n" nc4.spice]
} -body {
    set d [file join $tmp ctx4]
    lmap s {30.5 x 19 401 ""} { catch {loopdeck::context -header $hdr -netlist $net -dir $d -frac 16.125 -root $root -steps $s} }
} -result {1 1 1 1 1}

test context-garbled {a channel that is no number, out of 12 to 24, or a header with no vdd fails} -setup {
    set hdr [makeFile ".param vdd=0.7\n" hc2.spice]
    set bad [makeFile ".param cfac=1.0\n" hc3.spice]
    set net [makeFile "* cells\n" nc2.spice]
} -body {
    set d [file join $tmp ctx2]
    list [catch {loopdeck::context -header $hdr -netlist $net -dir $d -frac x16 -root $root}] \
        [catch {loopdeck::context -header $hdr -netlist $net -dir $d -frac 25.5 -root $root}] \
        [catch {loopdeck::context -header $bad -netlist $net -dir $d -frac 16.125 -root $root}] \
        [catch {loopdeck::context -header $hdr -netlist [file join $tmp no_such.spice] -dir $d -frac 16.125 -root $root}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------------------
# pin_codes and code_departures: the logic's static codes at the core's pins (the loop and power
# benches' check). A ctx whose root holds rtl/ctrl_cosim.sv co-simulates the whole logic.
set pcroot [file join $tmp pcroot]
file mkdir [file join $pcroot rtl]
set f [open [file join $pcroot rtl ctrl_cosim.sv] w]; close $f
set pcctx [dict create root $pcroot]
set pcp [dict create band 6 icode 4]
# band holds 6 until 2 ns, then falls to 5 (0.7 V rails read as codes); icode 4; hold 0
set pcwave [dict create bandc {6 6 5 5} icodec {4 4 4 4} holdc {0 0 0 0}]
set pctimes {0 2e-9 2.1e-9 4e-9}
test pincodes-1 {the codes at each time, against the preset's, in the order band, icode, hold} -body {
    loopdeck::pin_codes $pcctx $pcp $pctimes $pcwave {1e-9 3e-9}
} -result {{band 1e-9 6.0 6} {band 3e-9 5.0 6} {icode 1e-9 4.0 4} {icode 3e-9 4.0 4} {hold 1e-9 0.0 0} {hold 3e-9 0.0 0}}
test pincodes-2 {a band that left the preset's is named with its time; one that held is not} -body {
    set off [loopdeck::code_departures [loopdeck::pin_codes $pcctx $pcp $pctimes $pcwave {1e-9 3e-9}]]
    list [llength $off] [string match "the logic's band at the core's pins read 5.000 at 3.00 ns, not the preset's 6" [lindex $off 0]] \
        [llength [loopdeck::code_departures [loopdeck::pin_codes $pcctx $pcp $pctimes $pcwave {0.5e-9 1e-9}]]]
} -result {1 1 0}
test pincodes-3 {0.09 off is the preset's, 0.11 off is not, above or below} -body {
    list [llength [loopdeck::code_departures {{icode 0 4.09 4} {icode 0 3.91 4}}]] \
        [llength [loopdeck::code_departures {{icode 0 4.11 4} {icode 0 3.89 4}}]]
} -result {0 2}
test pincodes-4 {a missing column or a garbled sample fails} -body {
    list [catch {loopdeck::pin_codes $pcctx $pcp $pctimes [dict remove $pcwave holdc] {1e-9}}] \
        [catch {loopdeck::code_departures {{band 1e-9 x 6}}}] [catch {loopdeck::code_departures {{band 6 6}}}]
} -result {1 1 1}
test pincodes-5 {a deck of rtl/loop_cosim.sv has no codes to read} -body {
    loopdeck::pin_codes [dict create root [file join $tmp nocosim]] $pcp $pctimes {} {1e-9}
} -result {}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
file delete -force $tmp
::tcltest::cleanupTests
set failed [expr {$failed + $skipped}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
