# die: a whole die's mismatch on the PFD/DAC, for the model bench. For each fixed seed every
# transistor instance of the pump (the bias, the sixteen units, the up source) and of the pfd (its
# flops, reset delay, bb's replica and sampler, its drivers) carries its own BSIM-CMG delvtrand,
# drawn from the specification's 15 mV sigma normal law, and one transient of that die measures
# its lock point at k = 0 (L0), its up pulse width (Tup) and bb's decision point.
#
# Draws (die::draws): mismatch::normal's stream of the seed, in the order bias devices, unit 0 ..
# unit 15 devices, up_src devices (the order of benches/model/mismatch.tcl, so that the first
# draws of a seed are that deck's, and the units' and up source's currents that it measures are
# this die's), then the pfd's devices, each cell's in the netlist's order. Seed 0 is the nominal
# die (no offsets).
#
# The deck (die::deck): pfddac as spice/pfddac.sp builds it (pfd, sixteen dac_unit, up_src), each
# cell a copy renamed for the seed with its draws, above the seed's copy of the bias at the
# channel's icode; cp held at VCP (mid-window) by an ideal source; k = 0 (every unit on phi0); bb
# loaded with 0.5 fF, as in the charge deck (benches/model/charge.tcl). ref is the charge deck's
# 250 MHz clock (an ideal PWL through 1 kohm, 20 ps edges). phi0 and phi1 (one VCO period of
# Tv = 250 ps each, phi1 = phi0 + Tv) come t_ref - t_phi0 = d before each ref edge, from
# behavioural sources through 1 kohm with smooth 20 ps edges (tanh, 10 % to 90 % in 16 ps, the
# middle where a linear 20 ps edge has it), so that d can follow a bisection within the one
# transient: d of a bisection comparison is a node of the bench (1 V a nanosecond), held on an
# ideal capacitor and moved in a window 1.05 to 1.25 ns after each ref edge by plus or minus the
# comparison's step: up when bb reads 1 (the reference came before the delayed phi0: d below the
# decision point), down when it reads 0. Another such node integrates, in the last settling
# comparison, the time from phi0's edge to the fall of the replica's output nae (the replica's
# delay); a narrow bisection starts from it plus the sampler's share. The bench's elements are
# ideal; the cells are as drawn. The trapezoidal rule with a largest step of 5 ps: the nominal
# die at ff gives the up pulse of the charge deck's 2 ps to 1 ps (521, 490, 475 ps against 522,
# 491, 476 ps in its first three comparisons); at 10 ps and more the first phi0 edges stop the
# transient on 'Timestep too small' (with PWL edges too); Gear's method at 5 ps left the nominal
# die's q0 and q1 set after every reset at ff (the reset pulse, some 20 ps, damped), where the
# trapezoidal rule at 2 and 5 ps clears them. A deck that stops runs once more at 2 ps.
#
# Start: the transient begins from a DC operating point of the whole die (no uic) with the
# sources at their first values, the .ic nodes (the flops cleared, cp, the bench's two state
# nodes) held during it and released at t = 0; the bias's nodes take the mismatch deck's
# operating point of the same draws as a .nodeset (a guess: the operating point is the die's own).
# The operating point comes by source stepping without ngspice's first plain Newton step
# (gminsteps=0 noopiter; the runs of 10:21 and 10:50 UTC had that step); a die whose operating
# point fails (none found, or a singular matrix reported on the way that no completed stepping
# followed, which the deck runner counts as an error: deck::first_error) is probed with gmin stepping on a 0.1 ns deck, and runs again with it or, if that fails
# too, from uic with more settling comparisons (the variables op, ops and nsettle_uic). The
# control section ends with quit: without it ngspice -b runs the transient a second time after
# the section (docs/failures/model-deck-double-run.md). Started with uic (every other node at 0 V)
# the up pulse of the nominal die at tt fell from 574.5 to 525.1 ps over its first fifteen
# comparisons (the start's kick onto vbd, vbn and vbp decaying over some 9 to 27 ns); from the
# operating point it read 524.3 ps in its first and 524.7 to 526.3 ps in the others (scratch decks
# of the nominal die, tt, 2026-12-20 10:05 UTC, schematic), its decision point the same (620 to
# 630 ps) and its charges within 0.3 fC from the second comparison on.
#
# Schedule (die::schedule): settling comparisons at d = 800 ps but the last two, at 350 and
# 1000 ps, then the bisection. Every die runs 3 settling comparisons from its operating point
# (the nominal's charge in the first is 1 % off the later ones, 0.1 % in the second: the
# switching moves vbp by about 1 mV). The nominal die then bisects from 800 ps in 7 steps of 320
# ps down to 5 ps (reach 170 to 1430 ps, bracket 10 ps); its decision point less its replica's
# delay is the sampler's share t_s. Each seed bisects in 3 steps of 20, 10 and 5 ps from its
# replica's delay plus t_s (reach +-35 ps, bracket 10 ps): 6 comparisons a seed. A point beyond that
# reach runs again (die::retry) with 4 steps of 40 to 5 ps from 75 ps beyond the side it lies on
# (reach 0 to 150 ps past the first's start on that side); beyond that too, with the nominal's wide
# bisection. The lock point and 16 Iu come from a least-squares line through the charges of the last
# two settling comparisons and the bisection's at 350 ps or more (phi1 before ref, lock's order;
# a lock point outside their span is extrapolated), Tup from their up pulses; what is left of the settling is the up pulse's change from the
# bisection's first comparison to its last (d within the bisection's reach).
#
# Lock decks (die::relock, die::next_lock): a die whose lock point lies outside the span of its
# line's comparisons (its up source and pfd drawn, L0 spread from some 17 ps to beyond 5 ns at tt
# in the die table of the whole signoff run W7) runs a deck of its own from its operating point:
# one settling comparison at c0, then two at the line's estimate -+ 40 ps (held inside 20 to
# 1800 ps, the range a die deck reaches: below Tv phi1 comes after the reference and the charge's
# slope changes, so the line is drawn where the lock point lies); its lock point comes from those
# two, its up pulse and decision point stay the first deck's. Until the lock point lies between
# two comparisons that drew it, at most 3 such decks; a lock point beyond the range, not reached,
# or a lock deck that fails, makes the die a failed die, named with its cause (die::merge still
# refuses any extrapolated lock point).
#
# Results (pure Tcl, tested in tests/test_die.tcl): die::retry (the next try's start), die::decision
# (the middle of the bracket, which must be no wider than the bisection's last step, and an error
# when bb never changes or a 0 lies below a 1), die::lock, die::read (one log; fails when a flop of
# the PFD is still set 1.9 ns after a reference edge: a reset that did not clear it), die::merge
# (each seed's units and up source from the mismatch deck's currents; a die whose lock point lies
# outside the span of its line's comparisons, extrapolated, goes to the failed ones), die::relock,
# die::lock_schedule, die::read_lock, die::next_lock,
# die::offset_range, die::inside, die::csv, die::json, die::notes_json.
#
# die::run header netlist dir -seeds {1 .. 30} -icode I -vcp V -bias_op {seed TERMS ...} (seed 0
# the nominal's) returns the rows, seed 0 first: seed lock_s iu16_a tup_s bb_point_s bb_offset_s
# bb_bracket_s tnae_s drift_s mode comparisons cpu_s, or seed and failed (the reason) for a die
# that gave no figures; the processor time of every deck is in die::cpu. The nominal die's
# failure is an error.

namespace eval die {
    variable tv 250e-12
    variable tper 4e-9
    variable t0 3e-9
    variable d1 400e-12
    variable d2 850e-12
    # settling comparisons: every die starts from its own DC operating point; one comparison at
    # c0 lets the switching move the bias (its charge is 1 % off the later ones), then the two of
    # its lock line
    variable nsettle 3
    variable nsettle0 3
    # the last two settling comparisons: their charges give the lock point's line, and in the last
    # (phi0 1 ns before ref, so that nae falls before the reset for a replica of up to 1.3 ns) the
    # replica's delay is read. dlo at DFIT, the least d of lock's order that the line takes: a
    # lock point outside the line's comparisons is refused (die::merge), and with dlo at 600 ps
    # 19 of the 28 ss dies of the model bench's die table of 2026-12-20 11:20 UTC had theirs below
    # or above them; yet their line holds down to 350 ps (decks of that table with this
    # comparison at 350 ps in place of 600 ps, ss, 13:33 to 13:36 UTC, schematic: the nominal die L0
    # 583.73 against 583.68 ps, seed 26 384.2 against 384.1 ps, bb's decision point, Tup and the
    # replica's delay within 0.1 ps), not below Tv (seed 15, L0 75.3 ps from its line: at d = 100 ps
    # the charge was -0.80 fC against the line's -1.15 fC, the up pulse 667 against 520 ps: phi1
    # after ref, the reset waits for it)
    variable dlo 350e-12
    variable dhi 1000e-12
    # the wide bisection: 7 comparisons from 800 ps with steps of 320, 160, ... 10 ps reach 170 to
    # 1430 ps and leave a bracket of 10 ps
    variable c0 800e-12
    variable s1 320e-12
    variable nbisect 7
    # the narrow bisection of each seed: from its replica's delay plus the nominal's sampler share
    # (the decision point less the replica's delay: 23.2 ps at tt in the nominal and in a seed whose
    # replica ran 410 ps slower), 3 comparisons with steps of 20, 10 ps reach +-35 ps and leave a
    # bracket of 10 ps (19 of 22 seeds at tt lay within it, the others 40 to 65 ps below)
    variable s1_c 20e-12
    variable nbisect_c 3
    # the second try of a seed beyond the narrow reach: 4 comparisons, steps 40 to 5 ps (reach
    # +-75 ps, bracket 10 ps), from 75 ps beyond the first's start on the side the point lies
    variable s1_m 40e-12
    variable nbisect_m 4
    variable shift_m 75e-12
    # the replica's delay is read until this long after ref (before the reset lets nae rise)
    variable tmeas_end 0.3e-9
    # every flop must be clear this long after each ref edge (before the next phi0 at 1.43 ns
    # before the next ref at the most)
    variable tclear 1.9e-9
    # the largest step of the transient
    variable tmax 5e-12
    variable method trap
    # the operating point's method (die::op_options): src, source stepping (gminsteps=0); gmin,
    # gmin stepping; both without ngspice's first plain Newton step (noopiter), where every die of
    # the ss run of 10:50 UTC that failed its operating point met its singular matrix (13 of 30;
    # with noopiter the 0.1 ns probes of six such decks, ss seeds 0, 1, 10 and 12, tt seeds 8 and
    # 27, found their points cleanly by source stepping, 11:26 UTC); uic, no operating point: the transient starts
    # from the .ic nodes and the bias's operating point (as .ic), every other node at 0 V, and
    # settles for NSETTLE_UIC comparisons. A deck whose operating point fails (a singular matrix on
    # the way that no completed stepping followed, or none found) has gmin tried on a 0.1 ns deck of the same die (die::probe) and
    # runs again with it if it finds its point cleanly, else with uic. Whether a singular matrix
    # turns up in the stepping hangs on the fourth digit of the guess (seed 8 at tt: the bias's b3
    # guessed at 0.6999989 V reported one, at 0.6999988 V none), not on the die; a stepping that
    # completes after one has found its point (deck::first_error takes no such warning as an error).
    variable op src
    variable ops {src gmin uic}
    # from uic: the start kicks vbd, vbn and vbp (the up pulse 45 ps long at first on the nominal
    # die, decaying over some 9 to 27 ns)
    variable nsettle_uic 6
    # the lock point and Tup from the bisection's comparisons at this d or more (phi1 well before
    # ref)
    variable dfit 350e-12
    # the bisection's window after each ref edge: bb read at its start
    variable wstart 1.05e-9
    variable wlen 0.2e-9
    # the lock decks (die::relock): a die whose lock point lies outside the comparisons that drew
    # its line runs a deck of its own, one settling comparison at c0 and two at L0 -+ DL about the
    # line's estimate, until its lock point lies between two comparisons that drew it (at most
    # NRELOCK such decks). The range that a die deck reaches: t_ref - t_phi0 from DMIN (phi0 just
    # before the reference; below Tv phi1 comes after it and the reset waits for phi1) to DMAX
    # (each comparison's d and charge window change 2 ns before its reference edge: phi0 must come
    # after that, with its edge); a die whose lock point lies beyond it is a failed die, named
    variable dmin 20e-12
    variable dmax 1800e-12
    variable dl 40e-12
    variable nrelock 3
    variable cpu 0.0
}

# The die table's band (the model bench's): the band nearest FC (Hz) at mid-window among FMID (a
# dict band -> Hz), the first of equals in the bands' order.
proc die::band {fmid fc} {
    if {![dict size $fmid]} { return -code error "die::band: no band's frequency at mid-window" }
    set best ""
    foreach b [lsort -integer [dict keys $fmid]] {
        set f [dict get $fmid $b]
        if {![string is double -strict $f] || !($f > 0)} { return -code error "die::band: band $b reads '$f' Hz" }
        if {$best eq "" || abs($f - $fc) < abs([dict get $fmid $best] - $fc)} { set best $b }
    }
    return $best
}

# The transistors of a die in a netlist: the bias, sixteen dac_unit, the up_src and the pfd.
proc die::devices {netlist} {
    set text [deck::slurp $netlist]
    set n 0
    foreach c {bias up_src pfd} { incr n [mismatch::count_devices [mismatch::subckt $text $c]] }
    return [expr {$n + 16 * [mismatch::count_devices [mismatch::subckt $text dac_unit]]}]
}

# n normal draws for a seed: seed 0 is the nominal die (n zeros).
proc die::draws {seed n sigma} {
    if {![string is integer -strict $seed] || $seed < 0} { return -code error "die: a seed must be a whole number 0 or more, not '$seed'" }
    if {$seed == 0} { return [lrepeat $n 0.0] }
    return [mismatch::normal $seed $n $sigma]
}

# The comparisons: a list of {kind d}: NSETTLE of kind settle, at d = c0 but the last two, at
# dlo and dhi (their charges give the lock point's line; in the last the replica's delay is read),
# then NBISECT of kind bisect, d being the step that follows each (the bisection's own d is the
# circuit's).
proc die::schedule {nsettle c0 s1 nbisect} {
    variable dlo
    variable dhi
    if {![string is integer -strict $nsettle] || $nsettle < 2 || ![string is integer -strict $nbisect] || $nbisect < 2} {
        return -code error "die::schedule needs two or more settling comparisons and two or more bisection steps"
    }
    if {!($c0 > 0) || !($s1 > 0)} { return -code error "die::schedule needs c0 > 0 and s1 > 0" }
    set comps {}
    for {set i 0} {$i < $nsettle - 2} {incr i} { lappend comps [list settle $c0] }
    lappend comps [list settle $dlo] [list settle $dhi]
    set s $s1
    for {set i 0} {$i < $nbisect} {incr i} {
        lappend comps [list bisect $s]
        set s [expr {$s / 2.0}]
    }
    return $comps
}

# The decision point from the bisection's comparisons: pairs {d bb} in any order. Returns
# {point bracket}: the middle of the largest d with bb = 1 and the smallest d with bb = 0, and
# their distance. Fails on a bb that is not 0 or 1, when no comparison read 1 or none read 0,
# when a d with bb = 0 lies below one with bb = 1, or when the bracket is wider than maxbracket.
proc die::decision {pairs maxbracket} {
    if {[llength $pairs] < 2} { return -code error "die::decision needs two or more comparisons" }
    set lo ""; set hi ""
    foreach p $pairs {
        if {[llength $p] != 2} { return -code error "die::decision: '$p' is not a pair {d bb}" }
        lassign $p d b
        if {![string is double -strict $d]} { return -code error "die::decision: d reads '$d'" }
        if {$b ni {0 1}} { return -code error "die::decision: bb reads '$b', not 0 or 1" }
        if {$b == 1 && ($lo eq "" || $d > $lo)} { set lo $d }
        if {$b == 0 && ($hi eq "" || $d < $hi)} { set hi $d }
    }
    if {$lo eq ""} { return -code error "die::decision: bb read 0 at every d: the decision point lies below the bisection's range" }
    if {$hi eq ""} { return -code error "die::decision: bb read 1 at every d: the decision point lies above the bisection's range" }
    if {!($lo < $hi)} { return -code error "die::decision: bb read 0 at [format %.1f [expr {$hi * 1e12}]] ps and 1 at [format %.1f [expr {$lo * 1e12}]] ps: not one decision point" }
    set w [expr {$hi - $lo}]
    if {$w > $maxbracket * 1.001} { return -code error "die::decision: the bracket is [format %.1f [expr {$w * 1e12}]] ps, wider than [format %.1f [expr {$maxbracket * 1e12}]] ps" }
    return [list [expr {($lo + $hi) / 2.0}] $w]
}

# The lock point and 16 Iu at k = 0 from the charges of comparisons: pairs {d q} (s, C into cp
# from the pump, positive out of cp... as i(vcp) integrates: falling with d). A least-squares line
# through two or more distinct d; returns {lock iu16 resid}: the d where the line is zero, minus its
# slope, and the largest residual (C).
proc die::lock {pairs} {
    set ds {}; set qs {}
    foreach p $pairs {
        if {[llength $p] != 2} { return -code error "die::lock: '$p' is not a pair {d q}" }
        lassign $p d q
        if {![string is double -strict $d] || ![string is double -strict $q]} { return -code error "die::lock: not a number in '$p'" }
        lappend ds $d; lappend qs $q
    }
    if {[llength [lsort -unique -real $ds]] < 2} { return -code error "die::lock needs charges at two or more values of t_ref - t_phi0" }
    lassign [charge::fit $ds $qs] a b
    if {$b >= 0} { return -code error "die::lock: the charge does not fall with t_ref - t_phi0" }
    set r 0.0
    foreach d $ds q $qs { set r [expr {max($r, abs($q - ($a + $b * $d)))}] }
    return [list [expr {-$a / $b}] [expr {-$b}] $r]
}

# The spread of a die table (a list of dicts with bb_offset_s): {min max} in seconds, over the
# seeds other than 0.
proc die::offset_range {rows} {
    set xs {}
    foreach r $rows {
        if {[dict get $r seed] == 0} { continue }
        set x [dict get $r bb_offset_s]
        if {![string is double -strict $x]} { return -code error "die::offset_range: seed [dict get $r seed] has no bb offset" }
        lappend xs $x
    }
    if {[llength $xs] < 2} { return -code error "die::offset_range needs two or more seeds" }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# How many seeds' offsets lie strictly inside (lo, hi) of Tv (fractions) for a VCO period tv.
proc die::inside {rows tv lo hi} {
    if {!($tv > 0) || !($lo < $hi)} { return -code error "die::inside needs tv > 0 and lo < hi" }
    set n 0; set of 0
    foreach r $rows {
        if {[dict get $r seed] == 0} { continue }
        incr of
        set x [dict get $r bb_offset_s]
        if {$x > $lo * $tv && $x < $hi * $tv} { incr n }
    }
    return [list $n $of]
}

# The next lock deck of a die whose line gave LOCK (s) from comparisons spanning LO .. HI, after N
# lock decks: "" when LOCK lies in LO .. HI (measured: interpolated between comparisons that drew
# it), else the two line comparisons {a b} of the next lock deck, DL either side of the estimate,
# the estimate held inside DMIN + DL .. DMAX - DL. An error names the cause when the die cannot be
# measured: its lock point beyond the range that the deck reaches (below DMIN, or above DMAX, with
# a line already drawn at that edge), or not reached after NRELOCK lock decks.
proc die::relock {lock lo hi n} {
    variable dmin
    variable dmax
    variable dl
    variable nrelock
    foreach v [list $lock $lo $hi] {
        if {![string is double -strict $v]} { return -code error "die::relock: '$v' is no number" }
    }
    if {![string is integer -strict $n] || $n < 0} { return -code error "die::relock: the lock decks run must be a whole number, not '$n'" }
    if {!($lo <= $hi)} { return -code error "die::relock: the line's comparisons span [format %.1f [expr {$lo * 1e12}]] to [format %.1f [expr {$hi * 1e12}]] ps, the wrong way round" }
    if {$lock >= $lo && $lock <= $hi} { return "" }
    set where "L0 [format %.1f [expr {$lock * 1e12}]] ps from its charge's line through t_ref - t_phi0 [format %.1f [expr {$lo * 1e12}]] to [format %.1f [expr {$hi * 1e12}]] ps"
    if {$lock < $dmin && $lo <= $dmin + 0.5e-12} {
        return -code error "lock point out of range: $where, below [format %.0f [expr {$dmin * 1e12}]] ps (the least t_ref - t_phi0 the die deck reaches)"
    }
    if {$lock > $dmax && $hi >= $dmax - 0.5e-12} {
        return -code error "lock point out of range: $where, above [format %.0f [expr {$dmax * 1e12}]] ps (the greatest t_ref - t_phi0 the die deck reaches)"
    }
    if {$n >= $nrelock} { return -code error "lock point not reached: $where after $n lock decks" }
    set c [expr {min(max($lock, $dmin + $dl), $dmax - $dl)}]
    return [list [expr {$c - $dl}] [expr {$c + $dl}]]
}

# A lock deck's comparisons: one settling comparison at c0 from the die's operating point, then
# the two of its line at A and B (no bisection).
proc die::lock_schedule {a b} {
    variable c0
    if {![string is double -strict $a] || ![string is double -strict $b] || !($a < $b)} { return -code error "die::lock_schedule needs a < b, not '$a' '$b'" }
    return [list [list settle $c0] [list settle $a] [list settle $b]]
}

# Reads a lock deck's log: lock_s iu16_a lock_resid_c lock_lo_s lock_hi_s from the charges of its
# last two comparisons. Fails when a flop of the PFD is still set TCLEAR after a ref edge, when a
# comparison ran at another d than its schedule's, or when a measurement is missing.
proc die::read_lock {log comps vdd} {
    if {[llength $comps] < 2 || [llength [lsearch -all -index 0 $comps bisect]]} { return -code error "die::read_lock: a lock deck has two or more settling comparisons and no bisection" }
    set qd {}
    set n 0
    foreach c $comps {
        lassign $c kind d
        foreach f {q0 q1 up} {
            if {[deck::measured $log ${f}_$n] > $vdd / 2} { return -code error "the PFD's $f was still set 1.9 ns after the reference edge of comparison $n of its lock deck: its reset did not clear it" }
        }
        set dd [expr {[deck::measured $log d$n] * 1e-9}]
        if {abs($dd - $d) > 0.5e-12} { return -code error "comparison $n of its lock deck ran at d = [format %.2f [expr {$dd * 1e12}]] ps, not [format %.2f [expr {$d * 1e12}]] ps" }
        if {$n >= [llength $comps] - 2} { lappend qd [list $dd [deck::measured $log q$n]] }
        incr n
    }
    lassign [die::lock $qd] lock iu16 resid
    set lds [lsort -real [lmap x $qd {lindex $x 0}]]
    return [dict create lock_s $lock iu16_a $iu16 lock_resid_c $resid lock_lo_s [lindex $lds 0] lock_hi_s [lindex $lds end]]
}

# The die rows with each seed's units (over their mean) and up source (over sixteen units) from
# the mismatch deck's currents of the same seed (a dict seed -> {units {16 A} up A}); seed 0 takes
# IUP0 and no units. A die whose lock point lies at or before phi0, or outside the span of the
# comparisons whose charges gave its line (lock_lo_s .. lock_hi_s, an error when missing), goes
# to the failed ones with its reason. Returns {rows failed}: the measured rows, seed 0 first, and
# the failed ones.
proc die::merge {drows currents iup0} {
    set rows {}; set failed {}
    foreach r $drows {
        set s [dict get $r seed]
        if {$s == 0} {
            set units {}
            set iupr $iup0
        } else {
            if {![dict exists $currents $s]} { return -code error "die::merge: no currents for seed $s" }
            set cur [dict get $currents $s]
            set u [dict get $cur units]
            if {[llength $u] != 16} { return -code error "die::merge: seed $s has [llength $u] units, not 16" }
            set m [expr {[tcl::mathop::+ {*}$u] / 16.0}]
            if {!($m > 0)} { return -code error "die::merge: seed $s has no unit current" }
            set units [lmap x $u {expr {$x / $m}}]
            set iupr [expr {[dict get $cur up] / (16.0 * $m)}]
        }
        dict set r units_rel $units
        dict set r iup_ratio $iupr
        # a lock point at or before phi0 (an up source far below sixteen units): the line's zero
        # lies where the comparisons are not in lock's order, and the model takes no such die
        if {[dict get $r failed] eq "" && !([dict get $r lock_s] > 0)} {
            dict set r failed "its charge's line reaches zero at [format %.1f [expr {[dict get $r lock_s] * 1e12}]] ps, at or before phi0: no lock point"
        }
        # a lock point outside the comparisons that gave its line is extrapolated, not measured
        # (ss seed 21 in the model bench at ss, die table of 2026-12-20 11:20 UTC, schematic: L0
        # 3410.6 ps from comparisons at 600 to 1022 ps, past the 4 ns reference period less its
        # 1319 ps up pulse): the model takes no such die
        if {[dict get $r failed] eq ""} {
            foreach k {lock_lo_s lock_hi_s} {
                if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} { return -code error "die::merge: seed $s has no $k (the span of its lock line's comparisons)" }
            }
            set l [dict get $r lock_s]
            set lo [dict get $r lock_lo_s]
            set hi [dict get $r lock_hi_s]
            if {!($lo <= $hi)} { return -code error "die::merge: seed $s: its lock line's comparisons span [format %.1f [expr {$lo * 1e12}]] to [format %.1f [expr {$hi * 1e12}]] ps, the wrong way round" }
            if {$l < $lo || $l > $hi} {
                dict set r failed "its lock point L0 [format %.1f [expr {$l * 1e12}]] ps lies [expr {$l < $lo ? "below" : "above"}] the comparisons of its charge's line (t_ref - t_phi0 [format %.1f [expr {$lo * 1e12}]] to [format %.1f [expr {$hi * 1e12}]] ps): extrapolated, not measured"
            }
        }
        if {[dict get $r failed] ne ""} { lappend failed $r } else { lappend rows $r }
    }
    if {![llength $rows] || [dict get [lindex $rows 0] seed] != 0} { return -code error "die::merge: the table has no nominal die" }
    return [list $rows $failed]
}

# The parameters' notes on the die table: the DAC gain's source, the seeds without figures and,
# given SEEDS, every seed that the table ran ("die_seeds": model/figures.py accounts for each).
proc die::notes_json {failed {seeds {}}} {
    set parts {}
    foreach r $failed {
        lappend parts "\{\"seed\": [dict get $r seed], \"reason\": \"[string map {\" ' \\ / \n { }} [dict get $r failed]]\"\}"
    }
    foreach x $seeds {
        if {![string is integer -strict $x]} { return -code error "die::notes_json: a seed reads '$x'" }
    }
    return "\"die_dac_gain\": \"nominal\", \"die_failed\": \[[join $parts {, }]\][expr {[llength $seeds] ? ", \"die_seeds\": \[[join $seeds {, }]\]" : ""}]"
}

# The table as CSV: one line a seed.
proc die::csv {rows {failed {}}} {
    set out "seed,lock_ps,tup_ps,bb_point_ps,bb_offset_ps,bb_bracket_ps,replica_ps,settling_left_ps,iu16_ua,iup_ratio,units_rel_min,units_rel_max,bisection,lock_decks,comparisons,cpu_s,start,failed\n"
    foreach r $rows {
        set u [dict get $r units_rel]
        set line [list [dict get $r seed]]
        foreach key {lock_s tup_s bb_point_s bb_offset_s bb_bracket_s tnae_s} { lappend line [format %.2f [expr {[dict get $r $key] * 1e12}]] }
        if {[dict get $r drift_s] eq ""} { lappend line "" } else { lappend line [format %.2f [expr {[dict get $r drift_s] * 1e12}]] }
        lappend line [format %.4f [expr {[dict get $r iu16_a] * 1e6}]] [format %.5f [dict get $r iup_ratio]] \
            [expr {[llength $u] ? [format %.5f [tcl::mathfunc::min {*}$u]] : ""}] \
            [expr {[llength $u] ? [format %.5f [tcl::mathfunc::max {*}$u]] : ""}] \
            [dict get $r mode] [expr {[dict exists $r lock_decks] ? [dict get $r lock_decks] : 0}] [dict get $r comparisons] [format %.1f [dict get $r cpu_s]] [expr {[dict exists $r op] ? [dict get $r op] : ""}] ""
        append out [join $line ,] "\n"
    }
    # a seed without figures: its comparisons, processor time and reason (quoted), no figure
    foreach r $failed {
        set why [dict get $r failed]
        if {$why eq ""} { return -code error "die::csv: seed [dict get $r seed] is among the failed ones without a reason" }
        append out [join [concat [list [dict get $r seed]] [lrepeat 13 ""] [list [dict get $r comparisons] [format %.1f [dict get $r cpu_s]] "" "\"[string map {\" '} $why]\""]] ,] "\n"
    }
    return $out
}

# The JSON list of the table under the key "die" (seeds other than 0): seed, units_rel, iup_ratio,
# lock_s, tup_s, bb_offset_s, dac_gain.
proc die::json {rows dac_gain} {
    set parts {}
    foreach r $rows {
        if {[dict get $r seed] == 0} { continue }
        set u [dict get $r units_rel]
        if {[llength $u] != 16} { return -code error "die::json: seed [dict get $r seed] has [llength $u] units, not 16" }
        set f {}
        foreach key {iup_ratio lock_s tup_s bb_offset_s} { lappend f "\"$key\": [format %.10g [dict get $r $key]]" }
        lappend parts "\{\"seed\": [dict get $r seed], \"units_rel\": \[[join [lmap x $u {format %.10g $x}] {, }]\], [join $f {, }], \"dac_gain\": [format %.10g $dac_gain]\}"
    }
    if {![llength $parts]} { return -code error "die::json: no seeds" }
    return "\[\n  [join $parts ",\n  "]\n \]"
}

# A PWL staircase: values (each one comparison long), stepping 2 ns before each ref edge.
proc die::staircase {name node values} {
    variable tper
    variable t0
    set pts [list 0 [lindex $values 0]]
    for {set n 1} {$n < [llength $values]} {incr n} {
        set ts [expr {$t0 + $n * $tper - $tper / 2}]
        lappend pts [format %.6e $ts] [lindex $values [expr {$n - 1}]] [format %.6e [expr {$ts + 1e-12}]] [lindex $values $n]
    }
    return "v$name $node 0 pwl([join $pts])"
}

# The deck of one die. OPTS: -start (the bisection's first d, s), -center (1: the bisection starts
# at -start plus the replica's delay that the last settling comparison measured; 0: at -start),
# -nodes (bias nodes whose voltages are read as the bisection begins).
proc die::deck {header netlist seed draws icode vcp bias_ic comps opts} {
    variable method
    variable tv
    variable tper
    variable t0
    variable tmax
    variable wstart
    variable wlen
    variable tmeas_end
    variable tclear
    set start [dict get $opts -start]
    set center [dict get $opts -center]
    set bias_nodes [dict get $opts -nodes]
    set text [deck::slurp $netlist]
    set cells [dict create]
    foreach c {bias dac_unit up_src pfd} { dict set cells $c [mismatch::subckt $text $c] }
    set out "* die: the PFD/DAC above its bias, seed $seed, every transistor with its own delvtrand\n"
    append out ".include \"$header\"\n.include \"$netlist\"\n"
    # the cells' copies, in the draws' order
    set names [list bias bias_d]
    for {set u 0} {$u < 16} {incr u} { lappend names dac_unit dac_unit_d$u }
    lappend names up_src up_src_d pfd pfd_d
    foreach {cell new} $names {
        lassign [mismatch::copy [dict get $cells $cell] $new $draws] t used
        append out $t
        set draws [lrange $draws $used end]
    }
    if {[llength $draws]} { return -code error "die::deck: [llength $draws] draws left over" }
    append out ".subckt pfddac_d ref phi0 phi1 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 vbn vbp vbd cp bb vdd vss\n"
    append out "Xpfd ref phi0 phi1 vbd up upb dn0 dn1 bb vdd vss pfd_d\n"
    for {set u 0} {$u < 16} {incr u} { append out "Xu$u dn0 dn1 k$u vbn cp vdd vss dac_unit_d$u\n" }
    append out "Xup upb vbp cp vdd vss up_src_d\n.ends pfddac_d\n"
    append out "vdd vdd 0 {vdd}\nvss vss 0 0\n"
    # icode is static: each bit from its source through 1 kohm, as the charge deck drives the
    # icode pins. A bit straight from its source carries the gates' picoamperes as the source's
    # branch current, which at tt jitters by some 0.34 pA a point against ngspice's 1 pA abstol
    # and stalled die decks of the pfd's static chains (docs/failures/pfd-die-mismatch.md,
    # section 4); the resistor takes that current as a node voltage of nanovolts.
    foreach b {0 1 2 3} {
        append out "vic$b icode${b}_s 0 [expr {(($icode >> $b) & 1) ? {{vdd}} : 0}]\nric$b icode${b}_s icode$b 1k\n"
    }
    append out "Xbias icode0 icode1 icode2 icode3 vbn vbp vbd vdd vss bias_d\n"
    # cp is held at VCP through 0.01 ohm, not by the ideal source alone: a node held by a source
    # alone stalled the transient (the nominal die at tt 33 minutes of processor time where it
    # takes 37 s, for 3 of 7 values of cp within 2e-7 V of the window's middle; the nominal die at
    # ff on the bias with ok's pull-down, its gmin deck, over 15 minutes where it took 65 s); with
    # the resistor every one ran in 37 to 65 s and the charges moved by under 1e-4 of themselves
    # (docs/failures/model-die-cp-stall.md). i(vcp) is still cp's current.
    append out "Xp ref phi0 phi1 [lrepeat 16 vss] vbn vbp vbd cp bb vdd vss pfddac_d\nvcp cpx 0 $vcp\nrcp_hold cpx cp 0.01\ncbb bb 0 0.5f\n"
    # ref: the charge deck's clock
    set refs {}
    set ncomp [llength $comps]
    for {set n 0} {$n < $ncomp} {incr n} { lappend refs [expr {$t0 + $n * $tper}] }
    append out [charge::pwl ref ref [charge::pulses $refs [expr {$tper / 2}]]] "\n"
    # each comparison's ref time (ns), its fixed d (ns) and whether the bisection sets d
    set tn {}; set dfix {}; set bm {}; set steps {}
    set meas ""
    foreach c $comps tr $refs {
        lassign $c kind d
        lappend tn [format %.6g [expr {$tr * 1e9}]]
        if {$kind eq "bisect"} {
            lappend dfix 0; lappend bm 1; lappend steps $d
        } else {
            lappend dfix [format %.6g [expr {$d * 1e9}]]; lappend bm 0; lappend steps 0
            set meas [list $tr $d]
        }
    }
    if {$meas eq ""} { return -code error "die::deck needs a settling comparison before the bisection" }
    append out [die::staircase tn tn $tn] "\n" [die::staircase dfix dfix $dfix] "\n" [die::staircase bm bm $bm] "\n"
    append out "Bdsel dsel 0 V = v(dfix) + v(bm) * (v(dsar) + [expr {$center ? 1 : 0}] * v(tnae))\n"
    # the replica's delay in the last settling comparison: 1 V a nanosecond on 1 pF from phi0's
    # edge while nae is high, until TMEAS_END after ref (before the reset lets nae rise again)
    lassign $meas tm dm
    set em [expr {$tm - $dm + 10e-12}]
    append out "vgw gw 0 pwl(0 0 [format %.6e [expr {$em - 100e-12}]] 0 [format %.6e [expr {$em - 99e-12}]] 1 [format %.6e [expr {$tm + $tmeas_end}]] 1 [format %.6e [expr {$tm + $tmeas_end + 1e-12}]] 0)\n"
    append out "ctnae tnae 0 1p\nBtnae 0 tnae I = 1e-3 * v(gw) * 0.5 * (1 + tanh((time - [format %.6e $em]) / 1e-12)) * 0.5 * (1 + tanh((v(xp.xpfd.nae) - {vdd} / 2) / 0.01))\n"
    # the bisection's state (1 V a nanosecond on 1 pF), moved by +-step in each bisection window
    set pts {0 0}
    foreach tr $refs st $steps {
        if {$st == 0} { continue }
        set i [expr {$st * 1e9 * 1e-12 / ($wlen - 1e-12)}]
        set a [expr {$tr + $wstart}]
        set b [expr {$a + $wlen}]
        lappend pts [format %.6e $a] 0 [format %.6e [expr {$a + 1e-12}]] [format %.6e $i] [format %.6e [expr {$b - 1e-12}]] [format %.6e $i] [format %.6e $b] 0
    }
    append out "vsw sw 0 pwl([join $pts])\n"
    append out "csar dsar 0 1p\nBsar 0 dsar I = v(sw) * tanh((v(bb) - {vdd} / 2) / 0.01)\n"
    # phi0 and phi1: d before ref, smooth edges (the middle 10 ps after the edge's start, as a
    # linear 20 ps edge has it; 10 % to 90 % in 16 ps)
    set e "((v(tn) - v(dsel)) * 1e-9 + 10e-12)"
    set tau 7.28e-12
    set s0 "0.5 * (1 + tanh((time - $e) / $tau))"
    set s1 "0.5 * (1 + tanh((time - $e - $tv) / $tau))"
    set s2 "0.5 * (1 + tanh((time - $e - [expr {2 * $tv}]) / $tau))"
    append out "Bphi0 phi0_s 0 V = {vdd} * ($s0 - $s1)\nrphi0 phi0_s phi0 1k\n"
    append out "Bphi1 phi1_s 0 V = {vdd} * ($s1 - $s2)\nrphi1 phi1_s phi1 1k\n"
    # measurements: each comparison's charge, up pulse, d and bb
    set n 0
    set first ""
    foreach c $comps tr $refs {
        lassign $c kind d
        if {$kind eq "bisect" && $first eq ""} { set first $tr }
        append out ".meas tran q$n integ i(vcp) from=[format %.6e [expr {$tr - $tper / 2}]] to=[format %.6e [expr {$tr + $tper / 2}]]\n"
        append out ".meas tran tup$n trig v(xp.up) val='vdd/2' rise=1 td=[format %.6e [expr {$tr - 0.3e-9}]] targ v(xp.up) val='vdd/2' fall=1 td=[format %.6e [expr {$tr - 0.3e-9}]]\n"
        append out ".meas tran d$n find v(dsel) at=[format %.6e $tr]\n"
        append out ".meas tran bb$n find v(bb) at=[format %.6e [expr {$tr + $wstart}]]\n"
        foreach f {q0 q1 up} {
            set node [expr {$f eq "up" ? "xp.up" : "xp.xpfd.$f"}]
            append out ".meas tran ${f}_$n find v($node) at=[format %.6e [expr {$tr + $tclear}]]\n"
        }
        incr n
    }
    # a lock deck has no bisection: its readings at the same phase after its last comparison
    if {$first eq ""} { set first [expr {[lindex $refs end] + $tper}] }
    append out ".meas tran tnae find v(tnae) at=[format %.6e [expr {$first - $t0}]]\n"
    # the bias's nodes as the bisection begins, at the phase of the deck's start (3 ns before a ref
    # edge)
    foreach node $bias_nodes {
        set v [expr {$node in {vbn vbp vbd} ? "v($node)" : "v(xbias.$node)"}]
        append out ".meas tran op_$node find $v at=[format %.6e [expr {$first - $t0}]]\n"
    }
    set tstop [expr {[lindex $refs end] + $tclear + 2e-12}]
    set ic [list "v(vdd)={vdd}" "v(cp)=$vcp" "v(dsar)=[format %.6g [expr {$start * 1e9}]]" "v(tnae)=0" "v(xp.up)=0" "v(xp.xpfd.upn)={vdd}" \
        "v(xp.xpfd.q0)=0" "v(xp.xpfd.q0b)={vdd}" "v(xp.xpfd.q1)=0" "v(xp.xpfd.q1b)={vdd}"]
    append out ".ic [join $ic]\n"
    # the bias's operating point as a guess only: the DC operating point is the seed's own (held
    # with .ic, the bias's nodes made the operating point's gmin stepping report a singular matrix)
    variable op
    if {[llength $bias_ic]} { append out "[expr {$op eq "uic" ? ".ic" : ".nodeset"}] [join $bias_ic]\n" }
    set sv [list i(vcp) v(xp.up) v(dsel) v(bb) v(tnae) v(xp.xpfd.q0) v(xp.xpfd.q1)]
    foreach node $bias_nodes { lappend sv [expr {$node in {vbn vbp vbd} ? "v($node)" : "v(xbias.$node)"}] }
    # the operating point's method (die::op_options; the variable op's comment says why)
    append out ".option method=$method[die::op_options $op]\n.save [join $sv]\n.tran 1p [format %.6e $tstop] 0 [format %.4g $tmax][expr {$op eq "uic" ? " uic" : ""}]\n.control\nrun\necho die: analysis done\nquit\n.endc\n.end\n"
    return $out
}

# Reads one die's log: a dict of lock_s iu16_a lock_resid_c lock_lo_s lock_hi_s (the least and
# greatest t_ref - t_phi0 of the comparisons whose charges gave the lock point's line) tup_s
# bb_point_s bb_bracket_s pairs
# (the bisection's {d bb}), tups (the up pulses read), tnae_s (the replica's delay in the last
# settling comparison), drift_s (the up pulse's change from the bisection's first comparison to its
# last among those at t_ref - t_phi0 of Tv or more: what is left of the settling; empty when fewer
# than two of them) and bias (the bias's nodes, {node volts ...}). The lock point
# and Tup come from the last two settling comparisons and the bisection's at DFIT or more. Fails
# when a flop of the PFD is still set TCLEAR after a ref edge (a reset that did not clear it).
proc die::read {log comps vdd {bias_nodes {}}} {
    variable dfit
    set pairs {}; set tups {}; set qd {}; set btups {}
    set n 0
    set last ""
    set nsettle [llength [lsearch -all -index 0 $comps settle]]
    foreach c $comps {
        lassign $c kind d
        foreach f {q0 q1 up} {
            if {[deck::measured $log ${f}_$n] > $vdd / 2} { return -code error "the PFD's $f was still set 1.9 ns after the reference edge of comparison $n: its reset did not clear it" }
        }
        set dd [expr {[deck::measured $log d$n] * 1e-9}]
        set b [expr {[deck::measured $log bb$n] > $vdd / 2 ? 1 : 0}]
        if {$kind eq "bisect"} {
            lappend pairs [list $dd $b]
            set last $d
        } elseif {abs($dd - $d) > 0.5e-12} {
            return -code error "comparison $n ran at d = [format %.2f [expr {$dd * 1e12}]] ps, not [format %.2f [expr {$d * 1e12}]] ps"
        }
        # the settling left is read where the up pulse is the reset delay's own: at t_ref - t_phi0
        # of Tv or more (phi1 before the reference); below it up runs to phi1 + Tup' and follows phi1
        if {$kind eq "bisect" && $dd >= $::die::tv - 0.5e-12} { lappend btups [deck::measured $log tup$n] }
        if {($kind eq "bisect" || $n >= $nsettle - 2) && $dd >= $dfit - 0.5e-12} {
            lappend qd [list $dd [deck::measured $log q$n]]
            lappend tups [deck::measured $log tup$n]
        }
        incr n
    }
    if {$last eq ""} { return -code error "no bisection in the schedule" }
    if {[llength $qd] < 2} { return -code error "fewer than two comparisons at t_ref - t_phi0 of [format %.0f [expr {$dfit * 1e12}]] ps or more: no lock point" }
    lassign [die::lock $qd] lock iu16 resid
    # the span of t_ref - t_phi0 over the comparisons of the line: a lock point outside it is
    # extrapolated (die::merge refuses it)
    set lds [lsort -real [lmap x $qd {lindex $x 0}]]
    # the bisection's last step moved d after its last reading: the bracket is twice it
    lassign [die::decision $pairs [expr {2 * $last}]] point bracket
    set bias {}
    foreach node $bias_nodes { lappend bias $node [deck::measured $log op_$node] }
    return [dict create lock_s $lock iu16_a $iu16 lock_resid_c $resid lock_lo_s [lindex $lds 0] lock_hi_s [lindex $lds end] tup_s [expr {[tcl::mathop::+ {*}$tups] / double([llength $tups])}] \
        bb_point_s $point bb_bracket_s $bracket pairs $pairs tups $tups bias $bias tnae_s [expr {[deck::measured $log tnae] * 1e-9}] \
        drift_s [expr {[llength $btups] >= 2 ? [lindex $btups end] - [lindex $btups 0] : ""}]]
}

# The .option words of an operating point's method (see the variable ops).
proc die::op_options {op} {
    switch -- $op {
        src { return " gminsteps=0 noopiter" }
        gmin { return " noopiter" }
        uic { return "" }
        default { return -code error "die: the operating point's method must be one of src gmin uic, not '$op'" }
    }
}

# The comparisons COMPS with their settling ones replaced by N (die::schedule's: at c0 but the
# last two at dlo and dhi), the bisection's kept: the schedule of a deck from uic.
proc die::resettle {comps n c0} {
    variable dlo
    variable dhi
    if {![string is integer -strict $n] || $n < 2} { return -code error "die::resettle needs two or more settling comparisons" }
    set b [lsearch -all -inline -index 0 $comps bisect]
    if {![llength $b]} { return -code error "die::resettle: no bisection in the comparisons" }
    return [concat [lrepeat [expr {$n - 2}] [list settle $c0]] [list [list settle $dlo] [list settle $dhi]] $b]
}

# A deck's probe of its operating point: the same deck with no .meas line and its transient
# stopped at 0.1 ns.
proc die::probe {deck} {
    set out {}
    set n 0
    foreach line [split $deck \n] {
        if {[string match ".meas *" $line]} { continue }
        if {[regexp {^\.tran 1p \S+ 0 (\S+)$} $line -> step]} { set line ".tran 1p 1.000000e-10 0 $step"; incr n }
        lappend out $line
    }
    if {$n != 1} { return -code error "die::probe: the deck has $n .tran lines, not one" }
    return [join $out \n]
}

# Whether a failed deck's log shows its operating point failing: no transient began ('Initial
# Transient Solution'), or the first line that makes a log worthless (deck::first_error) comes
# before it (a singular matrix in the operating point's stepping that no completed stepping
# followed, say).
proc die::op_failed {log} {
    set i [string first "Initial Transient Solution" $log]
    if {$i < 0} { return 1 }
    set bad [deck::first_error $log ""]
    if {$bad eq ""} { return 0 }
    return [expr {[string first $bad $log] < $i}]
}

# The start of the next bisection when a reading failed with WHY: a decision point that lies
# above the bisection's range moves the start up by SHIFT, one below it down; any other failure
# returns "" (the seed is not tried again).
proc die::retry {why start shift} {
    if {![string is double -strict $start] || ![string is double -strict $shift] || !($shift > 0)} { return -code error "die::retry needs a start and a shift > 0, not '$start' '$shift'" }
    if {[string match {*decision point lies above*} $why]} { return [expr {$start + $shift}] }
    if {[string match {*decision point lies below*} $why]} { return [expr {$start - $shift}] }
    return ""
}

# A failed deck's first worthless log line (deck::first_error) in the bench's own words: the
# reasons of failed dies are printed and noted, and signoff voids a bench whose printed output
# holds ngspice's error messages, so no reason quotes them; the deck's log keeps the message.
proc die::plain {line} {
    if {[regexp -nocase {too small} $line]} {
        set where ""
        if {[regexp -nocase {time\s*=\s*([-+0-9.eE]+)} $line -> t]} { append where " at t = $t s" }
        if {[regexp -nocase {node\s+"?([^"\s]+)} $line -> n]} { append where ", node $n" }
        return "the transient stopped$where, its step cut to the least (the deck's log)"
    }
    if {[regexp -nocase {singular} $line]} { return "no operating point: a zero pivot in the solver (the deck's log names the nodes)" }
    if {[regexp {^exit \S+$} $line]} { return $line }
    return "an error line in the deck's log"
}

# Runs the die table. Seed 0 (the nominal die) first, from the nominal bias's operating point,
# NSETTLE0 settling comparisons and the wide bisection (from C0, steps of S1 down, NBISECT): its
# decision point less the replica's delay it measured is the sampler's own share (t_s). Then each
# seed from its own operating point (the mismatch deck's bias a guess), NSETTLE settling
# comparisons and the narrow bisection: from its own replica's delay plus t_s, NBISECT_C steps of
# S1_C down. A seed whose point lies outside the narrow one's reach runs again with the medium one
# (NBISECT_M steps of S1_M down, from SHIFT_M beyond on the point's side), then with the wide one.
# A seed whose comparisons give no lock point or decision point (a PFD that does not reset, say)
# is kept with its reason under "failed". Options: -seeds (1 .. 30) -sigma -icode -vcp -bias_op
# (dict seed -> the bias's v(NODE)=V terms, a .nodeset; seed 0 the nominal's). Returns the rows,
# seed 0 first; the processor time of every deck is in die::cpu. Runs the decks NAMES (files in DIR)
# with ngspice, at most JOBS at a time, one thread each, and judges each log as deck::ngspice does
# (a non-zero exit, an error line, no finished analysis). Returns a dict name -> {1 LOG} or {0
# REASON}; the processor time of each run (user and system, from bash's time) is kept in
# deck::cpu(NAME), failed runs' too.
proc die::batch {dir names jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} { return -code error "die::batch: jobs must be a whole number 1 or more, not '$jobs'" }
    set here [pwd]
    set out [dict create]
    set queue $names
    set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set base [file rootname $name]
            foreach f [list $base.log $base.cpu $base.rc] { file delete -force [file join $dir $f] }
            # a deck started while none runs at the bench's own priority, the others beside it
            # deck::side_nice lower (benches/lib/deck.tcl)
            set run [expr {[llength $running] ? "nice -n $::deck::side_nice ngspice" : "ngspice"}]
            set script "cd '$dir' && TIMEFORMAT='%3U %3S'; { time $run -b '$name' > '$base.log' 2>&1 ; } 2> '$base.cpu'; echo \$? > '$base.rc.tmp'; mv '$base.rc.tmp' '$base.rc'"
            exec bash -c $script &
            lappend running $name
        }
        after 250
        set still {}
        foreach name $running {
            set base [file rootname $name]
            set rcf [file join $dir $base.rc]
            if {![file exists $rcf]} { lappend still $name; continue }
            set rc [string trim [deck::slurp $rcf]]
            set text [expr {[file readable [file join $dir $base.log]] ? [deck::slurp [file join $dir $base.log]] : ""}]
            if {[catch {deck::cpu_file [file join $dir $base.cpu]} c]} { set c 0.0 }
            set ::deck::cpu($name) $c
            if {$rc ne "0"} {
                dict set out $name [list 0 "ngspice failed on [file join $dir $name]: [die::plain [deck::first_error $text "exit $rc"]]"]
            } elseif {[set bad [deck::first_error $text ""]] ne ""} {
                dict set out $name [list 0 "ngspice reported on [file join $dir $name]: [die::plain $bad]"]
            } elseif {![regexp {Total analysis time|No. of Data Rows} $text] || [string first "die: analysis done" $text] < 0} {
                dict set out $name [list 0 "the log of [file join $dir $name] shows no finished analysis"]
            } else {
                dict set out $name [list 1 $text]
            }
        }
        set running $still
    }
    cd $here
    return $out
}

proc die::run {header netlist dir args} {
    variable nsettle
    variable nsettle0
    variable c0
    variable s1
    variable nbisect
    variable s1_c
    variable nbisect_c
    variable s1_m
    variable nbisect_m
    variable tmax
    variable cpu
    set seeds {}
    for {set s 1} {$s <= 30} {incr s} { lappend seeds $s }
    set o [dict create -seeds $seeds -sigma 0.015 -icode 5 -vcp 0.35 -bias_op {} -jobs 1]
    foreach {key value} $args {
        if {![dict exists $o $key]} { return -code error "die::run: unknown option $key" }
        dict set o $key $value
    }
    file mkdir $dir
    set n [die::devices $netlist]
    set vdd [deck::header_vdd $header]
    set nodes [concat {vbn vbp vbd} [deck::inner_nodes $netlist bias]]
    set bop [dict get $o -bias_op]
    foreach s [concat 0 [dict get $o -seeds]] {
        if {![dict exists $bop $s]} { return -code error "die::run: no bias operating point for seed $s" }
    }
    set cpu 0.0
    # the nominal die first: its sampler share and its bias's move start every seed
    set st [dict create 0 [dict create tries [list [list wide [die::schedule $nsettle0 $c0 $s1 $nbisect] [dict create -start $c0 -center 0 -nodes $nodes]]] \
        ic [dict get $bop 0] step $tmax op $::die::op c 0.0 ncomp 0 r "" why "" done 0]]
    set r0 [lindex [die::rounds $header $netlist $dir $st $n $vdd $o] 0]
    if {[dict get $r0 failed] ne ""} { return -code error "die: the nominal die: [dict get $r0 failed]" }
    # the seeds start with the nominal's step and operating point method (at ff its transient
    # stopped at 5 ps and its source stepping failed: each seed would fail there first)
    set step0 [dict get $r0 step]
    # (from uic too: then their schedules get uic's settling comparisons)
    set op0 [dict get $r0 op]
    # the sampler's share: the decision point less the replica's delay
    set ts0 [expr {[dict get $r0 bb_point_s] - [dict get $r0 tnae_s]}]
    set st [dict create]
    foreach s [dict get $o -seeds] {
        dict set st $s [dict create tries [list [list narrow [die::schedule $nsettle $c0 $s1_c $nbisect_c] [dict create -start $ts0 -center 1 -nodes {}]] \
            [list medium [die::schedule $nsettle $c0 $s1_m $nbisect_m] [dict create -start $ts0 -center 1 -nodes {}]] \
            [list wide [die::schedule $nsettle $c0 $s1 $nbisect] [dict create -start $c0 -center 0 -nodes {}]]] \
            ic [dict get $bop $s] step $step0 op $op0 c 0.0 ncomp 0 r "" why "" done 0]
        if {$op0 eq "uic"} { dict set st $s tries [die::resettle_tries [dict get $st $s tries]] }
    }
    return [concat [list $r0] [die::rounds $header $netlist $dir $st $n $vdd $o]]
}

# TRIES (a seed's list of {mode schedule options}) with each schedule's settling made uic's
# (die::resettle: NSETTLE_UIC comparisons from c0), for a deck that starts from uic.
proc die::resettle_tries {tries} {
    for {set i 0} {$i < [llength $tries]} {incr i} {
        lassign [lindex $tries $i] tm tc to
        if {[string match lock* $tm]} {
            # a lock deck: its two line comparisons after uic's settling
            lset tries $i [list $tm [concat [lrepeat [expr {$::die::nsettle_uic - 2}] [list settle $::die::c0]] [lrange $tc end-1 end]] $to]
            continue
        }
        lset tries $i [list $tm [die::resettle $tc $::die::nsettle_uic $::die::c0] $to]
    }
    return $tries
}

# A seed's state X after a reading: done when its lock point lies between the comparisons that drew
# its line; else its next try a lock deck about the line's estimate (die::relock; from uic, uic's
# settling); a die that cannot be measured (die::relock's error) is done without figures, named.
proc die::next_lock {x} {
    set r [dict get $x r]
    if {[catch {die::relock [dict get $r lock_s] [dict get $r lock_lo_s] [dict get $r lock_hi_s] [dict get $r lock_decks]} next]} {
        dict set x why $next
        dict set x r ""
        dict set x done 1
        return $x
    }
    if {$next eq ""} {
        dict set x done 1
        return $x
    }
    set tries [list [list lock[expr {[dict get $r lock_decks] + 1}] [die::lock_schedule {*}$next] [dict create -start 0.0 -center 0 -nodes {}]]]
    if {[dict get $x op] eq "uic"} { set tries [die::resettle_tries $tries] }
    dict set x tries $tries
    return $x
}

# The seeds of ST (seed -> state) in rounds of decks run at once (die::batch): each seed's first
# try; a deck whose operating point fails runs with the next method (die::ops); a deck that
# stops runs again from uic, then at 2 ps steps; a point beyond a bisection's reach runs the next
# try (the medium one, then the wide one); anything else ends the seed. Returns the rows in ST's
# order.
proc die::rounds {header netlist dir st n vdd o} {
    variable tmax
    variable cpu
    while 1 {
        set names {}
        set which [dict create]
        dict for {s x} $st {
            if {[dict get $x done]} { continue }
            lassign [lindex [dict get $x tries] 0] mode comps opts
            set name die_s${s}_$mode[expr {[dict get $x op] eq $::die::op ? "" : "_[dict get $x op]"}][expr {[dict get $x step] == $tmax ? "" : "_2p"}].sp
            set keep [list $tmax $::die::op]
            set tmax [dict get $x step]
            set ::die::op [dict get $x op]
            set failed [catch {die::deck $header $netlist $s [die::draws $s $n [dict get $o -sigma]] [dict get $o -icode] [dict get $o -vcp] [dict get $x ic] $comps $opts} text]
            lassign $keep tmax ::die::op
            if {$failed} { return -code error $text }
            deck::spit [file join $dir $name] $text
            dict set st $s deck $text
            lappend names $name
            dict set which $name $s
        }
        if {![llength $names]} { break }
        set res [die::batch $dir $names [dict get $o -jobs]]
        foreach name $names {
            set s [dict get $which $name]
            set x [dict get $st $s]
            lassign [lindex [dict get $x tries] 0] mode comps opts
            dict set x c [expr {[dict get $x c] + $::deck::cpu($name)}]
            set cpu [expr {$cpu + $::deck::cpu($name)}]
            lassign [dict get $res $name] ok text
            if {!$ok} {
                # an operating point that fails runs once more with the other method; a transient
                # that stops (a step too small at an edge) once more with 2 ps steps
                set lf [file join $dir [file rootname $name].log]
                set opf [die::op_failed [expr {[file readable $lf] ? [deck::slurp $lf] : ""}]]
                set why [expr {[dict get $x why] eq "" ? $text : "[dict get $x why]; then: $text"}]
                dict set x why $why
                set left [lrange $::die::ops [expr {[lsearch -exact $::die::ops [dict get $x op]] + 1}] end]
                if {$opf && [llength $left]} {
                    # the other methods on a probe of this die, in order: the first clean one runs
                    # (uic has no operating point to probe)
                    set next ""
                    foreach m $left {
                        if {$m eq "uic"} {
                            set next uic
                            dict set x tries [die::resettle_tries [dict get $x tries]]
                            break
                        }
                        set pn [file rootname $name]_probe_$m.sp
                        deck::spit [file join $dir $pn] [die::probe [string map [list "method=$::die::method[die::op_options [dict get $x op]]\n" "method=$::die::method[die::op_options $m]\n"] [dict get $x deck]]]
                        lassign [dict get [die::batch $dir [list $pn] 1] $pn] pok ptext
                        dict set x c [expr {[dict get $x c] + $::deck::cpu($pn)}]
                        set cpu [expr {$cpu + $::deck::cpu($pn)}]
                        if {$pok} { set next $m; break }
                        dict set x why "[dict get $x why]; probe with $m: $ptext"
                    }
                    if {$next ne ""} { dict set x op $next } else { dict set x done 1 }
                } elseif {!$opf && [dict get $x op] ne "uic" && "uic" in $::die::ops} {
                    # a transient that stops after its operating point was found runs from uic
                    # with the same step (at ff the nominal die's transient from gmin stepping's
                    # point stopped at 16.1 ns at 5 ps and at 20.1 ns at 2 ps, node vic3#branch,
                    # where from uic it ran to its end at 5 ps: scratch die tables of 2026-12-20,
                    # docs/failures/pfd-die-mismatch.md); then at 2 ps
                    dict set x op uic
                    dict set x tries [die::resettle_tries [dict get $x tries]]
                } elseif {!$opf && [dict get $x step] == $tmax} {
                    dict set x step 2e-12
                } else {
                    dict set x done 1
                }
                # a lock deck that cannot run leaves the die unmeasured (its line does not reach
                # its lock point)
                if {[dict get $x done] && [string match lock* $mode]} {
                    dict set x r ""
                    dict set x why "its lock deck failed: $why"
                }
                dict set st $s $x
                continue
            }
            dict incr x ncomp [llength $comps]
            if {[string match lock* $mode]} {
                # a lock deck: its line replaces the die's, the bisection's figures stay
                if {[catch {die::read_lock $text $comps $vdd} lr]} {
                    dict set x why $lr
                    dict set x r ""
                    dict set x done 1
                } else {
                    set r [dict merge [dict get $x r] $lr]
                    dict incr r lock_decks
                    dict set x r $r
                    set x [die::next_lock $x]
                }
            } elseif {![catch {die::read $text $comps $vdd [dict get $opts -nodes]} r]} {
                dict set r mode $mode
                dict set r lock_decks 0
                dict set x r $r
                set x [die::next_lock $x]
            } else {
                dict set x why $r
                # only a point beyond a bisection's reach is tried again: the medium one from beyond
                # the side it lies on, then the wide one
                set next [die::retry $r [dict get $opts -start] $::die::shift_m]
                if {$next ne "" && [llength [dict get $x tries]] > 1} {
                    set tries [lrange [dict get $x tries] 1 end]
                    lassign [lindex $tries 0] nmode ncomps nopts
                    if {$nmode eq "medium"} { dict set nopts -start $next; lset tries 0 [list $nmode $ncomps $nopts] }
                    # the next try keeps this one's step and operating point method
                    dict set x tries $tries
                } else {
                    dict set x done 1
                }
            }
            dict set st $s $x
        }
    }
    set rows {}
    dict for {s x} $st {
        set r [dict get $x r]
        if {$r eq ""} {
            lappend rows [dict create seed $s failed [dict get $x why] cpu_s [dict get $x c] comparisons [dict get $x ncomp]]
            continue
        }
        dict set r seed $s
        dict set r failed ""
        dict set r bb_offset_s [expr {[dict get $r bb_point_s] - [dict get $r lock_s]}]
        dict set r cpu_s [dict get $x c]
        dict set r comparisons [dict get $x ncomp]
        dict set r op [dict get $x op]
        dict set r step [dict get $x step]
        lappend rows $r
    }
    return $rows
}
