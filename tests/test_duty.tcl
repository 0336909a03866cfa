#!/usr/bin/env tclsh
# Tests of the duty bench's measurements (benches/duty/measure.tcl) and of its seeded mismatch
# draw (benches/duty/mismatch.tcl): signals with known answers, a swapped edge, a factor of 2,
# worst-pick in both orders, a draw that repeats, and missing or garbled inputs, which must fail.
# Run: tclsh tests/test_duty.tcl   (exits 1 on any failed check)

set here [file dirname [info script]]
source [file join $here .. benches duty measure.tcl]
source [file join $here .. benches duty mismatch.tcl]

set failures 0
set checks 0
proc check {name ok} {
    global failures checks
    incr checks
    if {!$ok} { incr failures; puts "FAIL $name" } else { puts "ok   $name" }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }

# A pulse train: period T, high for D x T between the 50 % points of linear ramps of R, sampled
# every DT from 0 to TEND, between 0 and 0.7 V. The ramps are symmetric about their 50 % points,
# so the duty at 0.35 V is D exactly.
proc pulse {T D R DT TEND {v0 0.0} {v1 0.7}} {
    set wave {}
    set n [expr {int(round($TEND / $DT))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $DT}]
        set ph [expr {fmod($t, $T)}]
        # Rise centred at R/2, fall centred at R/2 + D T.
        set tf [expr {$R / 2.0 + $D * $T}]
        if {$ph < $R} { set x [expr {$ph / $R}] } elseif {$ph < $tf - $R / 2.0} { set x 1.0 } elseif {$ph < $tf + $R / 2.0} {
            set x [expr {1.0 - ($ph - ($tf - $R / 2.0)) / $R}] } else { set x 0.0 }
        lappend wave $t [expr {$v0 + ($v1 - $v0) * $x}]
    }
    return $wave
}

# --- duty::duty_pct: known answers
set T [expr {1.0 / 6e9}]
set w [pulse $T 0.47 10e-12 0.25e-12 3e-9]
set r [duty::duty_pct $w 0.35 0.2e-9 6]
check "a 47 % pulse reads 47.00 %" [near [dict get $r duty_pct] 47.0 0.02]
check "its period is 1/6 GHz" [near [dict get $r period_s] $T 1e-15]
check "it counts the whole periods after t_skip (15)" [expr {[dict get $r periods] == 15}]
set w [pulse $T 0.25 10e-12 0.25e-12 3e-9]
check "a 25 % pulse reads 25 %, not twice or half of it" [near [dict get [duty::duty_pct $w 0.35 0.2e-9 6] duty_pct] 25.0 0.02]
# A swapped edge: the same pulse inverted is high for the other 75 %.
set inv {}
foreach {t v} $w { lappend inv $t [expr {0.7 - $v}] }
check "the inverted 25 % pulse reads 75 % (rise and fall not swapped)" [near [dict get [duty::duty_pct $inv 0.35 0.2e-9 6] duty_pct] 75.0 0.02]
# Unequal ramps move the crossings at vdd/2: a wave from 0 to 0.7 V whose crossing level is not
# its middle reads another duty; at 0.2 V a 50 % pulse with 20 ps ramps is high for longer.
set w [pulse $T 0.50 20e-12 0.25e-12 3e-9]
set d [dict get [duty::duty_pct $w 0.2 0.2e-9 6] duty_pct]
check "the crossing level counts: a 50 % pulse at 0.2 V of 0.7 V reads 53.43 %" [near $d [expr {100.0 * (0.5 * $T + 20e-12 * (0.35 - 0.2) / 0.7 * 2) / $T}] 0.02]
# A start-up glitch before t_skip is left out.
set w [pulse $T 0.40 10e-12 0.25e-12 3e-9]
set g {}
foreach {t v} $w { lappend g $t [expr {$t < 0.15e-9 ? 0.7 * (int($t / 20e-12) % 2) : $v}] }
check "crossings before t_skip are left out" [near [dict get [duty::duty_pct $g 0.35 0.2e-9 6] duty_pct] 40.0 0.02]

# --- duty::duty_pct with one whole period (the bench's need): the run as the bench sizes it,
# t_skip 0.4 ns and two periods at 0.9 of 6 GHz (0.77 ns)
set w1 [pulse $T 0.47 10e-12 0.25e-12 0.77e-9]
set r1 [duty::duty_pct $w1 0.35 0.4e-9 1]
check "one whole period of a 47 % pulse reads 47.00 % and counts 1" [expr {[near [dict get $r1 duty_pct] 47.0 0.02] && [dict get $r1 periods] == 1}]
set w2 [pulse [expr {$T / 0.9}] 0.53 10e-12 0.25e-12 0.77e-9]
check "a ring 10 % slow still holds one whole period: 53 % reads 53.00 %" [near [dict get [duty::duty_pct $w2 0.35 0.4e-9 1] duty_pct] 53.0 0.02]
set w3 [pulse [expr {$T / 0.5}] 0.5 10e-12 0.25e-12 0.77e-9]
check "a ring at half the frequency holds no whole period after t_skip and fails" [fails {duty::duty_pct $w3 0.35 0.4e-9 1}]

# --- duty::duty_pct: missing or garbled input fails
check "an empty waveform fails" [fails {duty::duty_pct {} 0.35 0.2e-9 6}]
check "a flat waveform (no crossings) fails" [fails {duty::duty_pct {0 0.1 1e-9 0.1 2e-9 0.1} 0.35 0 1}]
check "too few whole periods fails" [fails {duty::duty_pct [pulse $T 0.5 10e-12 1e-12 1e-9] 0.35 0.2e-9 6}]
check "an odd list fails" [fails {duty::duty_pct {0 0.1 1e-9} 0.35 0 1}]
check "a value that is no number fails" [fails {duty::duty_pct {0 0.1 1e-9 x} 0.35 0 1}]
check "time that does not rise fails" [fails {duty::duty_pct {0 0.0 2e-9 0.7 1e-9 0.0 3e-9 0.7} 0.35 0 1}]

# --- duty::stats and duty::worst
lassign [duty::stats {48 50 52}] m s
check "stats of 48, 50, 52: mean 50" [near $m 50.0 1e-12]
check "stats of 48, 50, 52: sample sigma 2 (n - 1)" [near $s 2.0 1e-12]
check "stats of one value fails" [fails {duty::stats {50}}]
check "stats of a word fails" [fails {duty::stats {50 x}}]
check "worst of 49, 53.5, 47 is 53.5 (index 1)" [expr {[duty::worst {49 53.5 47}] == 1}]
check "worst of 47, 53.5, 49 is 53.5 (index 1)" [expr {[duty::worst {47 53.5 49}] == 1}]
check "worst of 53.5, 47, 49 is 53.5 (index 0)" [expr {[duty::worst {53.5 47 49}] == 0}]
check "worst of 51, 46.2, 52 is 46.2 (below 50, index 1)" [expr {[duty::worst {51 46.2 52}] == 1}]
check "worst of 52, 46.2, 51 is 46.2 (index 1)" [expr {[duty::worst {52 46.2 51}] == 1}]
check "worst of nothing fails" [fails {duty::worst {}}]

# --- the seeded draw
set g [mismatch::rng 0]
set first [list [mismatch::next64 g] [mismatch::next64 g] [mismatch::next64 g]]
check "splitmix64 from seed 0 gives its published first outputs" \
    [expr {[lmap x $first {format %016llx $x}] eq {e220a8397b1dcdaf 6e789e6aa1b965f4 06c45d188009454f}}]
proc draws {seed n} {
    set g [mismatch::rng $seed]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [mismatch::normal g] }
    return $out
}
check "a seed's draw repeats" [expr {[draws 7 50] eq [draws 7 50]}]
check "two seeds draw differently" [expr {[draws 7 50] ne [draws 8 50]}]
lassign [duty::stats [draws 3 20000]] m s
check "20000 normal draws: mean within 0.03 of 0" [near $m 0.0 0.03]
check "20000 normal draws: sigma within 3 % of 1" [near $s 1.0 0.03]
set tails 0
foreach x [draws 4 20000] { if {abs($x) > 3.0} { incr tails } }
check "20000 normal draws: 10 to 100 beyond 3 sigma (a normal law has 54)" [expr {$tails >= 10 && $tails <= 100}]
check "a negative seed fails" [fails {mismatch::rng -1}]
check "a word for a seed fails" [fails {mismatch::rng abc}]

# --- mismatch::unique_deck
set cells {
.subckt inv in out vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=2
N2 out in vss vss nmos_lvt l=20n nfin=2
Cw out vss {wire_c}
.ends inv
.subckt pair a b vdd vss
X1 a m vdd vss inv
X2 m b vdd vss inv
.ends pair
}
set top "vdd vdd 0 0.7\nxp in out vdd 0 pair\nxq out\n+ o2 vdd 0 inv\n"
set r [mismatch::unique_deck [list $cells] $top 0.015 5]
set drawn [dict get $r drawn]
check "every transistor instance gets an offset (6)" [expr {[llength $drawn] == 6}]
check "instances are named by their path" [expr {[lsort [lmap d $drawn {lindex $d 0}]] eq [lsort {xp_x1_n1 xp_x1_n2 xp_x2_n1 xp_x2_n2 xq_n1 xq_n2}]}]
set values [lmap d $drawn {lindex $d 1}]
check "no two instances share an offset" [expr {[llength [lsort -unique -real $values]] == 6}]
check "the offsets are the seed's draw times sigma, in draw order" \
    [expr {[lmap v [draws 5 6] {format %.6e [expr {0.015 * $v}]}] eq [lmap v $values {format %.6e $v}]}]
set text [dict get $r text]
check "each use of a subcircuit has its own copy" [expr {[regexp {\.subckt inv__xp_x1 } $text] && [regexp {\.subckt inv__xp_x2 } $text] && [regexp {\.subckt inv__xq } $text]}]
check "the top instance names its copy, continuation joined" [regexp -line {^xq out o2 vdd 0 inv__xq$} $text]
check "the inner instance names its copy" [regexp -line {^X2 m b vdd vss inv__xp_x2$} $text]
check "a transistor line carries its delvtrand" [regexp -line {^N1 out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand=[-0-9.e+]+$} $text]
check "other elements are kept" [regexp -line {^Cw out vss \{wire_c\}$} $text]
check "the same seed writes the same deck" [expr {[dict get [mismatch::unique_deck [list $cells] $top 0.015 5] text] eq $text}]
check "another seed writes another deck" [expr {[dict get [mismatch::unique_deck [list $cells] $top 0.015 6] text] ne $text}]
check "sigma 0 gives every instance 0 V" [expr {[lsort -unique [lmap d [dict get [mismatch::unique_deck [list $cells] $top 0 5] drawn] {expr {[lindex $d 1] == 0.0}}]] eq {1}}]
# A deck of 2000 inverters: the offsets' spread is sigma.
set big ""
for {set i 0} {$i < 1000} {incr i} { append big "x$i a$i b$i vdd 0 inv\n" }
lassign [duty::stats [lmap d [dict get [mismatch::unique_deck [list $cells] $big 0.015 9] drawn] {lindex $d 1}]] m s
check "2000 instances at 15 mV: spread within 5 % of 15 mV" [near $s 0.015 0.00075]
check "a missing subcircuit fails" [fails {mismatch::unique_deck [list $cells] "x1 a b vdd 0 nand" 0.015 1}]
check "a transistor that already has an offset fails" [fails {mismatch::unique_deck [list $cells] "N9 a b 0 0 nmos_lvt nfin=2 delvtrand=0.01" 0.015 1}]
check "an unclosed subcircuit fails" [fails {mismatch::unique_deck [list ".subckt inv a b\nN1 a b 0 0 nmos_lvt"] "x1 a b inv" 0.015 1}]
check "a negative sigma fails" [fails {mismatch::unique_deck [list $cells] $top -0.015 5}]

puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures ? 1 : 0}]
