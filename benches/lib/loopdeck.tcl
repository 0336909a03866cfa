# loopdeck: the transistor loop deck of deltatile, for the benches that run the whole loop
# (loop, step, power): the presets that start the loop near lock at a corner and a channel, the
# deck builder, and a reference phase step.
#
# Usage: source benches/lib/deck.tcl, benches/lib/measure.tcl, benches/lib/pump_window.tcl and
# this file; then
#     set ctx [loopdeck::context]                    ;# from the signoff environment
#     set p   [loopdeck::preset $ctx]                ;# band, icode, vctrl0, lock point ...
#     loopdeck::compile $ctx $p                      ;# the logic, into the run folder
#     set text [loopdeck::deck $ctx $p NAME TSTOP -tref0 [loopdeck::lock_time $p 55e-12]]
#     set run  [loopdeck::run $ctx NAME $text]       ;# dict: log, wave, cpu_s
# Every proc raises an error on any failure (a simulation that stops, a log with an error line,
# a measurement that finds nothing); none returns a default in place of a figure.
#
# loopdeck::context ?-header H? ?-netlist N? ?-dir D? ?-frac F? ?-root R? ?-steps S?
#   Defaults: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_FRAC, the working folder,
#   loopdeck::steps_per_period (50). S: the largest time step of every deck of the context is the
#   channel's VCO period over S (20 to 400).
#   -frac is the channel N+F (N 12 to 24); 24.0 for the power bench. Returns a dict: root header
#   netlist dir frac nint fword ratio (N + F/65536) fref tref ftarget ((N+F) x fref) vdd tmax (the
#   largest time step, the channel's VCO period over S) includes (the files every deck
#   includes) options (the solver's options line).
#
# loopdeck::preset ctx ?-band B? ?-icode I?
#   Runs, at the context's corner and channel, in its run folder: the pump's control window
#   (benches/lib/pump_window.tcl, icode 7: the window that band search sees); band search on the
#   ring with its real loads (outbuf and 25 fF, the divider at ratio N, the retimer, the PFD's
#   input capacitance on the retimer's outputs) at mid-window, from band 4 walking towards the channel and taking the
#   nearer of the last two bands (or band B); the control voltage that gives (N+F) x fref in that
#   band, to 2e-5, through the lpf cell; icode from the per-band table rtl/icode_table.svh for that
#   band (or I); the bias cell's operating point at that icode; and the lock point at this corner
#   (loopdeck::lock_probe), whose run also gives the first retimed divider edge and the retimer's
#   start-up edges. Returns a dict:
#     band icode vctrl0 (V) vc_lo vc_hi (the window, V) fpreset (Hz) preset_ppm fmid (band ->
#     Hz at mid-window) bias_ic (initial conditions of the bias nodes) ring_tphi ring_early (the
#     first divider edge of the last ring deck, s, and whether its retimer gave start-up edges)
#     t_first (s, the first
#     retimed divider edge after the start-up edges) early_start (1 when the reference must start
#     one period before the first comparison to clear the PFD) lock_offset (s: t_ref - t_phi0 at
#     which the charge per comparison is zero for k = 0) dac_gain (the lock point's step per unit
#     of k over Tv/16; 1 is ideal; "" at an integer channel, where k does not move) q_fit (the fit's residual, fC rms) lock_rows (the probe's
#     comparisons: {t_ref interval_s k charge_fC moment_fC_ns}) dip_mv (the comparisons' mean dip
#     of the filter voltage in lock, mV) vctrl_lock (the filter's voltage between comparisons in
#     lock, vctrl0 less that dip: the loop deck's start for cp and vctrl; C1's node nz starts at
#     vctrl0) t_second k_second (the second divider edge and
#     the split at its comparison) cpu_s (processor time of every preset deck
#     but the pump window's DC sweep, which takes about a second).
#
# loopdeck::lock_time preset phase0
#   The time of the first counted reference edge for a start PHASE0 seconds late against the lock
#   point at the first comparison: t_first + lock_offset + phase0 (k = 0 at the first comparison:
#   the accumulator starts at 0). The first divider cycle after reset is N VCO periods long, so
#   at channel N+F the second comparison comes F VCO periods later still (31 ps at 16+1/8).
#
# loopdeck::ref_edges ctx preset phase0 count
#   The reference's rising edges for a start PHASE0 late against the lock point at every early
#   comparison: the first counted edge PHASE0 after its own lock point, then COUNT - 1 edges one
#   period apart PHASE0 after the lock points of the second comparison on (the first period is F
#   VCO periods short, for the first divider cycle), with the early clearing edge before them when
#   the preset's early_start says so. For -ref_edges; the loop bench's start and the phase step's.
#
# loopdeck::compile ctx preset
#   Compiles the logic for the deck into DIR/loop.vvp (Icarus): the whole deltatile_ctrl through
#   rtl/ctrl_cosim.sv, its band override preset to the preset's band (parameter BAND: released
#   from reset, hold 0, no band search), every output (ratio, k, band, icode, hold) reaching the
#   core through a drvi driver and bb from the core into the logic; in a tree without
#   rtl/ctrl_cosim.sv, rtl/loop_cosim.sv (ratio and k; band, icode and hold on the rails).
#
# loopdeck::deck ctx preset name tstop ?options?
#   The text of a loop deck NAME (written to DIR/NAME.sp by loopdeck::run), run to TSTOP seconds.
#   Options:
#     -tref0 T        the first counted reference edge (default: lock_time with 0 ps); the
#                     reference is a 250 MHz pulse from T (or from T - Tref when early_start)
#     -ref_edges L    the reference as an explicit list of rising-edge times (s, ascending; each
#                     edge 20 ps, high for half a period or until the next edge's half-way
#                     point), in place of the pulse; for a phase step
#     -supplies S     shared (default): one vdd source; split: each block of the core on its own
#                     supply source vdd_BLOCK (loopdeck::blocks lists them), all at the corner's
#                     vdd, and the logic's drivers on vdd_logic, so that a bench can read each
#                     block's current as i(vdd_BLOCK)
#     -pump P         loop (default): the pump drives the filter; held: the pump's output and the
#                     filter's input are held at vctrl0 by two ideal sources (vpump, vfilter), so
#                     the ring runs open loop at the preset and i(vpump) is the pump's current
#                     (the lock probe); sense: as loop, the pump driving the filter, through a
#                     0 V source vpump from the pump's output to the filter's input, so that
#                     i(vpump) is the pump's current into the filter (the loop bench's charge law,
#                     loopdeck::charge_law); the circuit is the loop's
#     -save L         extra vectors to save and write (ngspice names, e.g. i(vdd_vco))
#   The deck writes DIR/NAME.dat (ngspice wrdata) with the columns time osc refp ph0 ph1 vctrl
#   ksum (k as a count 0..16) rsum (the ratio), with the whole logic also locked cal_failed (its
#   flags, 0 or 1) bandc icodec holdc (the codes at the core's pins, as numbers), and then the
#   -save vectors, and ends with
#   `rusage everything` (time points, accepted and rejected steps, iterations in the log).
#
# loopdeck::run ctx name text
#   Writes DIR/NAME.sp, runs ngspice once, reads DIR/NAME.dat; returns a dict: log wave (the
#   wrdata dict) cpu_s stats (time points, accepted and rejected steps, iterations, as the log
#   gives them). Fails when the run stops short of its end.
#
# loopdeck::pin_codes ctx preset times wave tlist
#   The logic's static codes at the core's pins (the wave's columns bandc, icodec and holdc) at
#   each time of TLIST: a list of {name t got want}, want the preset's band and icode and hold 0;
#   empty when the deck co-simulates rtl/loop_cosim.sv (the codes stand on the rails). Fails on a
#   missing column.
#
# loopdeck::code_departures codes
#   The samples of CODES ({name t got want} each) that stand more than 0.1 from their want, as
#   sentences; empty when every code is the preset's. Fails on a garbled sample.
#
# loopdeck::phase_step ctx ?-step S? ?-settle N? ?-periods M? ?-preset P? ?-frac F? ?-name D?
#   P: a preset dict of loopdeck::preset for this corner and channel (default: the preset is run);
#   F: another channel than the context's (the preset is then run for it).
#   The loop at the channel, started at the lock point (no phase error at any comparison:
#   loopdeck::ref_edges with PHASE0 = 0), N reference periods to settle (default 6), then every
#   later reference edge delayed by S seconds (default 20e-12),
#   and M periods after the step (default 36, 144 ns). Real 20 ps reference edges behind 200 ohm.
#   D names the deck and its files in the run folder (default phase_step).
#   Returns a dict: t (the reference edge times after the step, s) theta (at each, the output
#   phase in seconds: the mean delay of the VCO's rising edges within half a reference period of
#   that edge against the ideal grid of (N+F) x fref, less its mean over the last two periods
#   before the step; a step of +S sends theta to +S) k (the split at each of those edges)
#   k_before (the split at the two edges before the step) drift_s (the output phase's move from
#   the first of those two edges to the second: what is left of the start) step_s cpu_s (the
#   transient's processor time) devices band icode vctrl0 sim_ns preset (the preset dict)
#   stats (the transient's time points and iterations).

namespace eval loopdeck {
    # The blocks of spice/deltatile_core.sp by instance, with the name of each one's supply in a
    # deck of split supplies (vdd_NAME).
    variable blocks {xrefbuf refbuf xvco vco xbuf outbuf xmmd mmd xret retime xpd pfddac xlpf lpf xbias bias}
    # The solver options of every deck here: KLU, a relative tolerance of 2e-3 and 10 uV. Measured
    # on a 24 ns slice of the loop deck against SPARSE with the defaults (1e-3, 1 uV): KLU alone
    # took 12 % off the processor time, reltol 2e-3 alone 15 % (the last of 97 VCO edges moved
    # 0.05 ps). The ring's frequency moves with the options, so the preset decks use the same.
    variable options ".options klu reltol=2e-3 vntol=1e-5"
    # The reference: 20 ps edges behind 200 ohm.
    variable tedge 20e-12
    # The largest time step of every deck here (context's tmax): the channel's VCO period over this
    # many steps. The largest step sets most of a loop run's time points (docs/failures/loop-run-cost.md);
    # a larger one at channel 16+1/8 stopped the loop deck or moved the loop bench's figures past
    # their margins (docs/failures/loop-largest-step.md). The power bench, at channel 24, asks for
    # its own (loopdeck::context -steps).
    variable steps_per_period 50
    # The logic's reset rst_n (rtl/deltatile_ctrl.sv and its blocks: asynchronous, active low,
    # taken on its falling edge): high at t = 0, falling from reset_assert, low until
    # reset_release, then high; each edge reset_edge long (loopdeck::reset_pwl). The fall is a
    # falling edge of rst_n from 1 in the logic, whatever Icarus held at time 0: every register
    # takes its reset value (band, icode, ratio N, k 0) some 20 ps after it, d_cosim's delay. The
    # bridge's own first value comes before it: from uic it is 0 whatever the source holds
    # (measured here: a reset source held high throughout still reset the logic at t = 0 under
    # uic, and from an operating point did not), an edge from x alone, the only one a reset that
    # starts low gives; the logic once came up in another state in such a run
    # (docs/failures/power-cosim-start-state.md). The fall comes early, so that the codes reach
    # the core in the first 60 ps as before; the release stays before the first divider edge.
    variable reset_assert 10e-12
    variable reset_release 0.3e-9
    variable reset_edge 20e-12
}

# The reset source's PWL text (rst_n at the logic): vdd at t = 0, falling from ASSERT to 0 over
# EDGE, rising from RELEASE back to vdd over EDGE (seconds). Fails unless 0 < ASSERT, the fall
# ends before RELEASE, and EDGE > 0.
proc loopdeck::reset_pwl {assert release edge} {
    foreach {name v} [list assert $assert release $release edge $edge] {
        if {![string is double -strict $v]} { return -code error "reset_pwl: $name is not a number: '$v'" }
    }
    if {$edge <= 0} { return -code error "reset_pwl: the edge must be longer than 0 s, not $edge" }
    if {$assert <= 0} { return -code error "reset_pwl: the reset must fall after t = 0 (a fall at $assert s gives the logic no edge of its own)" }
    if {$assert + $edge >= $release} { return -code error "reset_pwl: the release at $release s comes before the fall from $assert s has ended" }
    set pts [list 0 {{vdd}}]
    foreach {t v} [list $assert {{vdd}} [expr {$assert + $edge}] 0 $release 0 [expr {$release + $edge}] {{vdd}}] {
        lappend pts [format %.6g $t] $v
    }
    return "pwl([join $pts])"
}

proc loopdeck::blocks {} {
    variable blocks
    set out {}
    foreach {inst name} $blocks { lappend out $name }
    return [concat $out logic]
}

# ----------------------------------------------------------------------------- context
proc loopdeck::context {args} {
    set o [dict create -header "" -netlist "" -dir "" -frac "" -root [pwd] -steps $loopdeck::steps_per_period]
    foreach {k v} $args {
        if {![dict exists $o $k]} { return -code error "loopdeck::context: unknown option $k" }
        dict set o $k $v
    }
    set steps [dict get $o -steps]
    if {![string is integer -strict $steps] || $steps < 20 || $steps > 400} { return -code error "loopdeck::context: -steps must be a whole number of steps a VCO period, 20 to 400, not '$steps'" }
    set env {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -dir SIGNOFF_DIR -frac SIGNOFF_FRAC}
    foreach {k name} $env {
        if {[dict get $o $k] eq ""} { dict set o $k [deck::env $name] }
    }
    set root [file normalize [dict get $o -root]]
    set header [file normalize [dict get $o -header]]
    set netlist [file normalize [dict get $o -netlist]]
    set dir [file normalize [dict get $o -dir]]
    set frac [dict get $o -frac]
    if {![string is double -strict $frac]} { return -code error "the channel is not a number: $frac" }
    set nint [expr {int(floor($frac))}]
    if {$nint < 12 || $nint > 24} { return -code error "channel $frac: the integer part must be 12 to 24" }
    set fword [expr {int(round(($frac - $nint) * 65536.0))}]
    if {$fword >= 65536} { return -code error "channel $frac rounds to the next integer" }
    set ratio [expr {$nint + $fword / 65536.0}]
    set fref 250e6
    set ftarget [expr {$ratio * $fref}]
    set vdd [deck::header_vdd $header]
    if {![file readable $netlist]} { return -code error "cannot read the netlist $netlist" }
    file mkdir $dir
    set includes [list $header $netlist]
    foreach block {vco mmd retime pfddac deltatile_core} {
        set path [file join $root spice $block.sp]
        if {![file readable $path]} { return -code error "cannot read $path" }
        lappend includes $path
    }
    return [dict create root $root header $header netlist $netlist dir $dir frac $frac \
        nint $nint fword $fword ratio $ratio fref $fref tref [expr {1.0 / $fref}] \
        ftarget $ftarget vdd $vdd tmax [expr {1.0 / ($steps * $ftarget)}] includes $includes \
        options $loopdeck::options]
}

# A static code bit as a node: the rail that holds it.
proc loopdeck::rail {bit} { return [expr {$bit ? "vdd" : "0"}] }

# The divider's ratio latches at the start of a deck: an .ic line for the mmd instance PREFIX
# (xmmd. in a ring deck, xcore.xmmd. in the loop deck) with every gate that takes a ratio bit
# closed and its held bit at the bit of ratio NINT, the logic's reset ratio. The gates: cells 0
# and 1 take ratio0 and ratio1 on a gate driven by cell 1's m1 and mb1, cell 2 ratio2 by its own m2
# and mb2 (closed with m low and mb high, the idle state of the mod pulse), and mmd_last ratio3 on
# a gate open while its state a is high (closed with a low, ab high and the precharged a_y high,
# so that a's output stage holds it low). From uic with every node at 0 V, mmd_last's a sat near
# 0.3 V for some 50 ps and its gate was half open: in a ring deck, whose ratio bits come from
# drivers tied to the rails, ratio3 reached pl within 20 ps; in the loop deck the bits come
# through the logic's drivers, whose first output comes at d_cosim's delay (20 ps, the bits 0
# until then), the gate had closed on pl = 0 by the time ratio3 rose, and the first divider cycle
# at channel 24 had no swallow: 16 VCO periods, where the ring deck's had 24
# (docs/failures/power-preset-channel24.md). With the gates closed and the bits held from the
# start, the first cycle no longer depends on when the drivers' outputs arrive. NETLIST (the leaf
# cells) and MMD (spice/mmd.sp) are read to check that the nodes named are there.
proc loopdeck::mmd_ic {prefix nint vdd netlist mmd} {
    if {![string is integer -strict $nint] || $nint < 8 || $nint > 31} { return -code error "mmd_ic: no ratio $nint (8 to 31)" }
    set vdd [measure::need_positive vdd $vdd]
    foreach {cell nodes} {div23 {pl} mmd_last {a ab a_y pl}} {
        set inner [deck::inner_nodes $netlist $cell]
        foreach n $nodes {
            if {[lsearch -exact $inner $n] < 0} { return -code error "mmd_ic: the $cell cell in $netlist has no node $n" }
        }
    }
    set text "\n[string tolower [deck::slurp $mmd]]"
    set from [string first "\n.subckt mmd " $text]
    if {$from < 0} { return -code error "mmd_ic: no .subckt mmd in $mmd" }
    set body [string range $text $from [string first "\n.ends" $text $from]]
    foreach line {{x0 clk m1 ratio0 mb1 m1 } {x1 o0 m2 ratio1 mb1 m1 } {x2 o1 m3 ratio2 mb2 m2 } {x3 o2 ratio3 ratio4 m3 }} {
        if {[string first "\n$line" $body] < 0} { return -code error "mmd_ic: $mmd has no instance line \"$line...\": the gates' nodes are not the ones named here" }
    }
    set bit {}
    foreach b {0 1 2 3} { lappend bit [expr {(($nint >> $b) & 1) ? $vdd : 0}] }
    set ic ".ic v(${prefix}m1)=0 v(${prefix}mb1)=$vdd v(${prefix}m2)=0 v(${prefix}mb2)=$vdd"
    foreach b {0 1 2} { append ic " v(${prefix}x$b.pl)=[lindex $bit $b]" }
    append ic " v(${prefix}x3.a)=0 v(${prefix}x3.ab)=$vdd v(${prefix}x3.a_y)=$vdd v(${prefix}x3.pl)=[lindex $bit 3]"
    return $ic
}

# The per-band pump-current code: the band's entry of rtl/icode_table.svh (its one line of
# 4'dN codes, bands 0 to 7).
proc loopdeck::icode_of_band {root band} {
    set path [file join $root rtl icode_table.svh]
    set text [deck::slurp $path]
    if {![regexp -line {^\s*localparam\s+logic\s*\[3:0\]\s*ICODE_TABLE\s*\[0:7\]\s*=\s*'\{([^\}]*)\}\s*;} $text -> body]} {
        return -code error "$path has no ICODE_TABLE line"
    }
    set codes [regexp -all -inline {4'd(\d+)} $body]
    if {[llength $codes] != 16} { return -code error "$path: ICODE_TABLE holds [expr {[llength $codes] / 2}] codes, not 8" }
    set list {}
    foreach {all code} $codes {
        if {$code > 15} { return -code error "$path: icode $code is over 15" }
        lappend list [scan $code %d]
    }
    if {![string is integer -strict $band] || $band < 0 || $band > 7} { return -code error "no band $band" }
    return [lindex $list $band]
}

# The header lines of every deck: the includes and the one supply.
proc loopdeck::head {ctx title} {
    set text "* $title\n"
    foreach path [dict get $ctx includes] { append text ".include \"$path\"\n" }
    append text "vdd vdd 0 {vdd}\n"
    return $text
}

# Runs DIR/NAME.sp once (TEXT); returns the log. Any error line, 'Timestep too small' included,
# fails: no deck is run again.
proc loopdeck::ngspice {ctx name text} {
    set dir [dict get $ctx dir]
    deck::spit [file join $dir $name.sp] $text
    set log [deck::ngspice $dir $name.sp]
    set ::loopdeck::cpu($name) [deck::cpu_seconds $name.sp]
    return $log
}

# The processor time of the preset decks run so far in this process.
proc loopdeck::cpu_total {names} {
    set sum 0.0
    foreach name $names { set sum [expr {$sum + $::loopdeck::cpu($name)}] }
    return $sum
}

# ----------------------------------------------------------------------------- presets
# The ring with its loads at one band and control voltage: the frequency in Hz, over PERIODS
# periods from the fifth rising edge; the run lasts long enough for them at FEST (Hz) or more.
# The loads are the loop's: outbuf and 25 fF on osc, the divider at ratio N (its bits through drvi
# drivers as in the loop), the retimer, and on each of the retimer's outputs 0.5 fF for the PFD's
# input gates (a 1-fin 60 nm PMOS and a 2-fin NMOS, with their wire). With the retimer's outputs
# on their wire load alone (0.15 fF) these decks stopped now and then on 'Timestep too small'; with
# the PFD itself there, on its own edges (docs/failures/loop-preset-timestep.md).
proc loopdeck::ring_frequency {ctx band vc {periods 8} {fest 1.6e9}} {
    set name ring_b${band}_[format %.4f $vc]
    set nint [dict get $ctx nint]
    set vdd [dict get $ctx vdd]
    set bits {}
    foreach b {0 1 2} { lappend bits [rail [expr {($band >> $b) & 1}]] }
    set text [head $ctx "ring preset: band $band, vctrl $vc"]
    # The control voltage as the ring sees it in the loop: an ideal source on the pump node cp,
    # through the lpf cell itself (hold off), so vctrl has the filter's R2 between it and C2.
    append text "vc vcs 0 $vc\nxlpf vcs vctrl 0 0 vdd 0 lpf\n"
    append text "xvco vctrl [join $bits] osc vdd 0 vco\n"
    append text "xbuf osc clk_out vdd 0 outbuf\ncload clk_out 0 25f\n"
    foreach b {0 1 2 3 4} { append text "xdr$b [rail [expr {!(($nint >> $b) & 1)}]] ratio$b vdd 0 drvi\n" }
    append text "xmmd osc ratio0 ratio1 ratio2 ratio3 ratio4 div vdd 0 mmd\n"
    append text "xret osc div phi0 phi1 vdd 0 retime\n"
    append text "cphi0 phi0 0 0.5f\ncphi1 phi1 0 0.5f\n"
    # The start, as in the loop deck: vctrl at the control voltage (the filter's R2 and C3 would
    # otherwise charge it from 0 V with 1.6 ns and slow the ring through the measurement), the
    # ring at a full-swing phase of its oscillation (osc low, n2 high, n3 low), the retimer's
    # flops low and consistent with d = 0 (qb, the precharged r_y, x and n1 at vdd). From every
    # node at 0 V but vdd and osc the ring started from its metastable point, osc lingered near
    # mid-rail for some 60 ps with every TSPC stage half on, both retimer outputs rose once, and
    # the decks stopped now and then on 'Timestep too small' at that start.
    append text ".ic v(vdd)=$vdd v(vctrl)=$vc v(osc)=0 v(xvco.n2)=$vdd v(xvco.n3)=0 v(phi0)=0 v(phi1)=0"
    foreach ff {x0 x1} { append text " v(xret.$ff.qb)=$vdd v(xret.$ff.r_y)=$vdd v(xret.$ff.x)=$vdd v(xret.$ff.n1)=$vdd" }
    append text "\n"
    # The divider's ratio gates closed on the bits of N, as in the loop deck (loopdeck::mmd_ic).
    append text "[mmd_ic xmmd. $nint $vdd [dict get $ctx netlist] [file join [dict get $ctx root] spice mmd.sp]]\n"
    append text "[dict get $ctx options]\n"
    set tstop [format %.4g [expr {($periods + 8.0) / $fest}]]
    append text ".tran 1p $tstop 0 [dict get $ctx tmax] uic\n"
    append text ".meas tran ta when v(osc)=[expr {$vdd / 2}] rise=5\n"
    append text ".meas tran tb when v(osc)=[expr {$vdd / 2}] rise=[expr {5 + $periods}]\n"
    # The first retimed divider edge after the start (a guess for the lock probe's reference), and
    # the retimer's first rising edges, which tell a start-up edge (loopdeck::start_edges).
    append text ".meas tran tphi when v(phi0)=[expr {$vdd / 2}] td=1n rise=1\n"
    append text ".meas tran tphi0 when v(phi0)=[expr {$vdd / 2}] rise=1\n"
    append text ".meas tran tphi1 when v(phi1)=[expr {$vdd / 2}] rise=1\n"
    append text ".end\n"
    set log [ngspice $ctx $name $text]
    lappend ::loopdeck::ran $name
    set ta [deck::measured $log ta]
    set tb [deck::measured $log tb]
    set ::loopdeck::ring_tphi {}
    foreach m {tphi tphi0 tphi1} { lappend ::loopdeck::ring_tphi [expr {[catch {deck::measured $log $m} t] ? "" : $t}] }
    set f [expr {double($periods) / ($tb - $ta)}]
    # every point run, for the band's curve (loopdeck::band_curve)
    lappend ::loopdeck::ring_points [list $band $vc $f]
    return $f
}

# The inner nodes of the .subckt bias in the netlist (every node of its devices but its ports).
proc loopdeck::bias_nodes {netlist} { return [deck::inner_nodes $netlist bias] }

# The bias cell's operating point at ICODE: {vbd-value ic-list}, the initial conditions of every
# node of the cell in the core (xcore.*), so that the loop starts with its pump currents in place.
# From 0 V the beta multiplier, 0.49 uA into 50 fF and 400 fF, took some 60 ns to start.
proc loopdeck::bias_preset {ctx icode} {
    set inner [bias_nodes [dict get $ctx netlist]]
    set text [head $ctx "bias operating point, icode $icode"]
    append text "xbias"
    foreach b {0 1 2 3} { append text " [rail [expr {($icode >> $b) & 1}]]" }
    append text " vbn vbp vbd vdd 0 bias\n"
    append text ".control\nop\n"
    foreach node {vbn vbp vbd} { append text "echo node $node = \$&v($node)\n" }
    foreach node $inner { append text "echo node xbias.$node = \$&v(xbias.$node)\n" }
    append text ".endc\n.end\n"
    set log [ngspice $ctx bias_op $text]
    lappend ::loopdeck::ran bias_op
    set ic {}
    set vbd ""
    foreach node [concat {vbn vbp vbd} [lmap n $inner {string cat xbias. $n}]] {
        if {![regexp "\nnode [string map {. \\.} $node] = (\\S+)" $log -> v] || ![string is double -strict $v]} {
            return -code error "the bias operating point gave no voltage for $node"
        }
        if {$node eq "vbd"} { set vbd $v }
        lappend ic "v(xcore.$node)=$v"
    }
    return [list $vbd $ic]
}

proc loopdeck::preset {ctx args} {
    set o [dict create -band "" -icode ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { return -code error "loopdeck::preset: unknown option $k" }
        dict set o $k $v
    }
    set ::loopdeck::ran {}
    set ::loopdeck::ring_points {}
    set dir [dict get $ctx dir]
    set ftarget [dict get $ctx ftarget]
    set root [dict get $ctx root]
    set p [dict create]
    set pw [pump_window_detail [dict get $ctx header] [dict get $ctx netlist] $root $dir]
    set vc_lo [dict get $pw vc_lo]
    set vc_hi [dict get $pw vc_hi]
    set vc_mid [expr {($vc_lo + $vc_hi) / 2.0}]
    dict set p vc_lo $vc_lo
    dict set p vc_hi $vc_hi
    # Band search: the ring's frequency rises with the band, so from band 4 the search walks up
    # (or down) until it passes the channel, and takes the nearer of the last two bands.
    set fmid [dict create]
    if {[dict get $o -band] ne ""} {
        set band [dict get $o -band]
        if {![string is integer -strict $band] || $band < 0 || $band > 7} { return -code error "no band $band" }
        dict set fmid $band [ring_frequency $ctx $band $vc_mid]
    } else {
        set b 4
        dict set fmid $b [ring_frequency $ctx $b $vc_mid]
        set step [expr {[dict get $fmid $b] < $ftarget ? 1 : -1}]
        while {1} {
            set next [expr {$b + $step}]
            if {$next < 0 || $next > 7} { break }
            if {$step > 0 && [dict get $fmid $b] >= $ftarget} { break }
            if {$step < 0 && [dict get $fmid $b] <= $ftarget} { break }
            set b $next
            dict set fmid $b [ring_frequency $ctx $b $vc_mid]
        }
        set band ""
        dict for {b f} $fmid {
            if {$band eq "" || abs($f - $ftarget) < abs([dict get $fmid $band] - $ftarget)} { set band $b }
        }
    }
    dict set p fmid $fmid
    dict set p band $band
    # The control voltage for the channel in that band: a secant search from the middle of the
    # window; near the channel each point counts 36 periods (a crossing read to 0.1 ps gives 3e-6).
    set v0 $vc_mid
    set f0 [dict get $fmid $band]
    set v1 [expr {$v0 + ($f0 < $ftarget ? 0.04 : -0.04)}]
    set fine [list 36 [expr {0.9 * $ftarget}]]
    set f1 [ring_frequency $ctx $band $v1 {*}$fine]
    for {set i 0} {$i < 6} {incr i} {
        if {abs($f1 - $ftarget) / $ftarget < 2e-5} { break }
        if {$f1 == $f0} { return -code error "the ring's frequency does not move with vctrl in band $band" }
        set v2 [expr {$v1 + ($ftarget - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
        set v2 [expr {min(max($v2, $vc_lo), $vc_hi)}]
        set v0 $v1; set f0 $f1; set v1 $v2
        set f1 [ring_frequency $ctx $band $v1 {*}$fine]
    }
    dict set p vctrl0 $v1
    dict set p fpreset $f1
    lassign $::loopdeck::ring_tphi tphi tphi0 tphi1
    if {$tphi eq "" || $tphi0 eq "" || $tphi1 eq ""} { return -code error "the preset's last ring deck gave no divider edge" }
    dict set p ring_tphi $tphi
    # A start-up edge of both retimer outputs (before the first divider edge): the lock probe's
    # reference then starts a period early, as the loop's does.
    dict set p ring_early [expr {$tphi0 < $tphi && $tphi1 < $tphi}]
    dict set p preset_ppm [expr {($f1 / $ftarget - 1.0) * 1e6}]
    # the ring decks' points of the band: {vctrl f} each, in the order run
    set pts {}
    foreach r $::loopdeck::ring_points { if {[lindex $r 0] == $band} { lappend pts [lrange $r 1 2] } }
    dict set p ring_points $pts
    # The pump-current code of the band, from the per-band table (or as told).
    set icode [dict get $o -icode]
    if {$icode eq ""} { set icode [icode_of_band $root $band] }
    if {![string is integer -strict $icode] || $icode < 0 || $icode > 15} { return -code error "icode must be 0 to 15, not $icode" }
    dict set p icode $icode
    lassign [bias_preset $ctx $icode] vbd bias_ic
    dict set p bias_ic $bias_ic
    dict set p vbd $vbd
    # The logic, then the probes of the whole deck.
    compile $ctx $p
    set p [lock_probe $ctx $p]
    dict set p cpu_s [cpu_total $::loopdeck::ran]
    return $p
}

# The first retimed divider edge and the retimer's start-up edges, from the lock probe's run. The
# retimer's outputs may rise once within 0.6 ns of the start (at ss the ring starts slowly enough
# for it), before the first edge that counts. A start-up edge of phi0 and phi1 sets the PFD's q0
# and q1, and its down units would then drain cp until the first reference edge; so when both
# rose early the loop's reference starts one period sooner (early_start): that edge finds q0 and
# q1 set, and up and the reset clear all three before the first counted comparison.
proc loopdeck::start_edges {ctx p wave} {
    set vdd [dict get $ctx vdd]
    set times [dict get $wave time]
    set phi0 [measure::crossings $times [dict get $wave ph0] [expr {$vdd / 2}] rise]
    set phi1 [measure::crossings $times [dict get $wave ph1] [expr {$vdd / 2}] rise]
    set t_first ""
    set glitch0 {}
    foreach t $phi0 {
        if {$t <= 0.6e-9} { lappend glitch0 $t; continue }
        set t_first $t
        break
    }
    if {$t_first eq ""} { return -code error "the lock probe gave no retimed divider edge" }
    set glitch1 {}
    foreach t $phi1 { if {$t < $t_first} { lappend glitch1 $t } }
    dict set p t_first $t_first
    dict set p glitch0 $glitch0
    dict set p glitch1 $glitch1
    if {[llength $glitch0] == 0 && [llength $glitch1] == 0} {
        dict set p early_start 0
    } elseif {[llength $glitch0] > 0 && [llength $glitch1] > 0} {
        dict set p early_start 1
    } else {
        return -code error "the retimer's start-up edges (phi0 at $glitch0 s, phi1 at $glitch1 s) leave the PFD half set"
    }
    return $p
}

# The lock point at this corner, from the deck itself: the whole loop with the pump's output and
# the filter's input held at vctrl0 (-pump held), so the ring runs at the preset; the reference's
# comparisons come at t_ref - t_phi0 spread by known steps about a first guess (0.45 ns); the net
# charge into cp of each (the integral of the pump's current over the 4 ns about the reference
# edge, which holds the down pulses, the up pulse and the reset) is fitted as
#     Q = c0 + c1 (t_ref - t_phi0) + c2 k
# over the comparisons, k being the split that the PFD/DAC held. The lock point is where Q = 0:
# lock_offset = -c0 / c1 (k = 0), and the step per unit of k is -c2 / c1, Tv / 16 ideally
# (dac_gain is its ratio to that). The first comparison is a settling one and is not fitted.
proc loopdeck::lock_probe {ctx p} {
    variable lock_steps
    set vdd [dict get $ctx vdd]
    set tref [dict get $ctx tref]
    set tv [expr {1.0 / [dict get $ctx ftarget]}]
    # The comparisons are placed from the first divider edge of the preset's last ring deck (the
    # same ring, divider and retimer from the same start; in the probe the edge comes within some
    # tens of ps of it); the probe's own waveform gives the edges that count. An early edge a
    # period before the first clears the PFD when the retimer's start-up edges set it (as that ring
    # deck saw them; the probe's own must agree). (An early edge into a PFD that nothing had set
    # held its up output on for some 3.5 ns, and the run stopped at ff.)
    set guess 0.5e-9
    set t0 [dict get $p ring_tphi]
    set edges {}
    if {[dict get $p ring_early]} { lappend edges [expr {$t0 + $guess - $tref}] }
    set n 0
    foreach d $lock_steps {
        lappend edges [expr {$t0 + $n * $tref + $guess + $d}]
        incr n
    }
    set stop [expr {[lindex $edges end] + $tref / 2.0}]
    set run [run $ctx lock_probe [deck $ctx $p lock_probe $stop -ref_edges $edges -pump held -save {i(vpump)}]]
    lappend ::loopdeck::ran lock_probe
    set wave [dict get $run wave]
    set p [start_edges $ctx $p $wave]
    if {[dict get $p early_start] != [dict get $p ring_early]} {
        return -code error "the lock probe's start-up edges (phi0 [dict get $p glitch0], phi1 [dict get $p glitch1]) are not the ring deck's"
    }
    set t0 [dict get $p t_first]
    if {abs($t0 - [dict get $p ring_tphi]) > 0.15e-9} {
        return -code error "the lock probe's first divider edge ([format %.4g $t0] s) is far from the ring deck's ([format %.4g [dict get $p ring_tphi]] s)"
    }
    set times [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set refs [measure::crossings $times [dict get $wave refp] $half rise]
    set phis [measure::crossings $times [dict get $wave ph0] $half rise]
    set counted {}
    foreach t $refs { if {$t >= $t0} { lappend counted $t } }
    if {[llength $counted] != [llength $lock_steps]} {
        return -code error "the lock probe saw [llength $counted] reference edges after the first divider edge, not [llength $lock_steps]"
    }
    set cur [dict get $wave i(vpump)]
    set rows {}
    set i 0
    foreach pair [measure::pfd_phase $counted $phis] {
        lassign $pair tr interval
        set k [expr {round([deck::sample_at $times [dict get $wave ksum] $tr])}]
        set a [expr {$tr - $tref / 2.0}]
        set b [expr {min($tr + $tref / 2.0, [lindex $times end])}]
        # i(vpump) is the current into the source from cp: the pump's current into cp.
        set q [integral $times $cur $a $b]
        set m [charge_moment $times $cur $a $b]
        if {$i > 0} { lappend rows [list $tr $interval $k [expr {$q * 1e15}] [expr {$m * 1e24}]] }
        incr i
    }
    # The divider's second retimed edge and the split at its comparison: the first comparison of
    # the accumulator's own sequence. The first divider cycle after reset is N VCO periods long
    # while the accumulator's sequence starts with the next one, so at channel N+F the second
    # comparison comes F VCO periods later against the reference than the first (measured here,
    # not assumed).
    set i2 [lsearch -exact [lmap x $phis {expr {$x > [dict get $p t_first] + 0.5 * $tref}}] 1]
    if {$i2 < 0} { return -code error "the lock probe saw no second divider edge" }
    dict set p t_second [lindex $phis $i2]
    dict set p k_second [lindex $rows 0 2]
    set ks [lsort -unique [lmap r $rows {lindex $r 2}]]
    if {[llength $ks] > 1} {
        lassign [fit3 $rows] c0 c1 c2 rms
    } else {
        # An integer channel: k is the same at every comparison, and only the interval moves.
        lassign [fit2 $rows] c0 c1 rms
        set c2 ""
    }
    if {$c1 >= 0} { return -code error "the lock probe's charge does not fall as the reference comes later (slope $c1 fC/s)" }
    # A probe whose ring ran off the preset, or whose comparisons left the PFD's linear range,
    # fits badly: such a lock point is no measurement.
    set gain [expr {$c2 eq "" ? 1.0 : (-$c2 / $c1) / ($tv / 16.0)}]
    if {$gain < 0.8 || $gain > 1.2 || $rms > 0.5} {
        return -code error "the lock probe's fit is off: step per unit of k [format %.3f $gain] of Tv/16, residual [format %.2f $rms] fC rms (rows: $rows)"
    }
    dict set p lock_offset [expr {-$c0 / $c1 - [lindex $ks 0] * $gain * $tv / 16.0 * ($c2 eq "" ? 1 : 0)}]
    dict set p dac_gain [expr {$c2 eq "" ? "" : $gain}]
    dict set p q_fit $rms
    dict set p lock_rows $rows
    # The filter's voltage in lock. Each comparison dips cp (the down units, then the up pulse)
    # and gives the charge back, so that in lock cp between comparisons stands above its mean by
    # the dip's mean over the period: M / (T C), M the integral over the comparison's window of
    # the charge delivered so far (at the lock point, from the rows by a line in their charge), C
    # the filter's capacitance at the nanosecond scale (C2 + C3). The ring runs at vctrl0 on the
    # mean, so cp and vctrl start at vctrl0 plus that much (vctrl_lock), and C1, which no mean
    # current reaches through R1 in lock, at vctrl0 itself (docs/failures/loop-filter-start-c1.md).
    set ms [lmap r $rows {lindex $r 4}]
    set qs [lmap r $rows {lindex $r 3}]
    lassign [fit2 [lmap q $qs m $ms {list 0 $q 0 $m}]] m0 -
    set cfilt [filter_c_hf [dict get $ctx netlist] [dict get $ctx header]]
    dict set p dip_mv [expr {$m0 * 1e-24 / ($tref * $cfilt) * 1e3}]
    dict set p vctrl_lock [expr {[dict get $p vctrl0] - $m0 * 1e-24 / ($tref * $cfilt)}]
    return $p
}

# The integral from A to B of the charge delivered since A by the current VALUES over TIMES: the
# integral of i(t) (B - t) dt, in C s.
proc loopdeck::charge_moment {times values a b} {
    set w [lmap t $times v $values {expr {$v * ($b - $t)}}]
    return [integral $times $w $a $b]
}

# The text of the lpf cell's subcircuit in NETLIST, from its .subckt line to its .ends (the
# newline before .subckt included, .ends not; empty when no .ends follows, so that no element is
# found): what filter_c_hf and lpf_values read the elements from. Fails when the netlist holds no
# .subckt lpf.
proc loopdeck::lpf_body {netlist} {
    set text "\n[deck::slurp $netlist]"
    set from [string first "\n.subckt lpf " [string tolower $text]]
    if {$from < 0} { return -code error "no .subckt lpf in $netlist" }
    set to [string first "\n.ends" [string tolower $text] $from]
    return [string range $text $from $to]
}

# C2 + C3 of the lpf cell in NETLIST, at the corner's cfac from HEADER (F): the filter's
# capacitance on the nanosecond scale of a comparison (C1 sits behind R1, some 10 ns).
proc loopdeck::filter_c_hf {netlist header} {
    set body [lpf_body $netlist]
    if {![regexp -line -nocase {^\.param\s+cfac\s*=\s*([0-9.eE+-]+)} [deck::slurp $header] -> cfac]} {
        return -code error "the header $header sets no cfac"
    }
    set sum 0.0
    foreach name {C2 C3} {
        if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+\\{(\[0-9.\]+)(\[fp\])\\*cfac\\}" $body -> v unit]} {
            return -code error "the lpf cell in $netlist has no $name of the form {Np*cfac}"
        }
        set sum [expr {$sum + $v * ($unit eq "p" ? 1e-12 : 1e-15) * $cfac}]
    }
    return $sum
}

# Least squares of q = c0 + c1 x over ROWS {t x k q ...}: returns {c0 c1 rms}. Fails with fewer
# than 3 rows or an x that does not vary.
proc loopdeck::fit2 {rows} {
    if {[llength $rows] < 3} { return -code error "fit2: [llength $rows] rows, 3 or more needed" }
    set n 0; set sx 0.0; set sq 0.0
    foreach r $rows { lassign $r - x k q; incr n; set sx [expr {$sx + $x}]; set sq [expr {$sq + $q}] }
    set mx [expr {$sx / $n}]; set mq [expr {$sq / $n}]
    set xx 0.0; set xq 0.0
    foreach r $rows { lassign $r - x k q; set xx [expr {$xx + ($x - $mx) ** 2}]; set xq [expr {$xq + ($x - $mx) * ($q - $mq)}] }
    if {$xx <= 0} { return -code error "fit2: the interval does not vary" }
    set c1 [expr {$xq / $xx}]
    set c0 [expr {$mq - $c1 * $mx}]
    set ss 0.0
    foreach r $rows { lassign $r - x k q; set ss [expr {$ss + ($q - $c0 - $c1 * $x) ** 2}] }
    return [list $c0 $c1 [expr {sqrt($ss / $n)}]]
}
# The steps of the lock probe's comparisons about the guess (0.5 ns), s: the first settles the
# PFD; the others, at k = 0, 2, 4, 6 and 8 at channel 16+1/8, are +80, -40, +20, -40 and +80 ps,
# uncorrelated with k (sum of step x (k - 4) = 0), so that the fit tells the interval's share from
# k's: with steps that rose with k (-40, 80, 0, 40, 120 ps) the fit gave a step per unit of k of
# 0.91 to 1.08 of Tv/16 where the loop's own comparisons show 0.996 to 0.999, and a lock point
# some 17 ps off the loop's. They span 460 to 580 ps after the guessed phi0: at ff a comparison
# 389 ps after phi0 (142 ps after phi1) left the PFD's q0 set, its reset pulse ending when the up
# flop had reset, before q0's latch had turned (docs/failures/pfd-reset-race.md).
set loopdeck::lock_steps {0 80e-12 -40e-12 20e-12 -40e-12 80e-12}

# The integral of VALUES over TIMES from A to B (trapezoids, the ends interpolated).
proc loopdeck::integral {times values a b} {
    if {$b <= $a} { return -code error "integral: empty interval" }
    set sum 0.0
    set tp ""
    foreach t $times v $values {
        if {$tp ne "" && $t > $a && $tp < $b} {
            set t0 [expr {max($tp, $a)}]
            set t1 [expr {min($t, $b)}]
            if {$t1 > $t0} {
                set s [expr {($v - $vp) / ($t - $tp)}]
                set v0 [expr {$vp + $s * ($t0 - $tp)}]
                set v1 [expr {$vp + $s * ($t1 - $tp)}]
                set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            }
        }
        if {$t >= $b} break
        set tp $t
        set vp $v
    }
    if {[lindex $times 0] > $a || $tp eq "" || [lindex $times end] < $b} {
        return -code error "integral: \[$a, $b\] lies outside the waveform"
    }
    return $sum
}

# Least squares of q = c0 + c1 x + c2 k over ROWS {t x k q ...}: returns {c0 c1 c2 rms}. Fails
# with fewer than 4 rows or when k or x does not vary.
proc loopdeck::fit3 {rows} {
    if {[llength $rows] < 4} { return -code error "fit3: [llength $rows] rows, 4 or more needed" }
    # Normal equations, with x and k centred.
    set n 0; set sx 0.0; set sk 0.0; set sq 0.0
    foreach r $rows { lassign $r - x k q; incr n; set sx [expr {$sx + $x}]; set sk [expr {$sk + $k}]; set sq [expr {$sq + $q}] }
    set mx [expr {$sx / $n}]; set mk [expr {$sk / $n}]; set mq [expr {$sq / $n}]
    set xx 0.0; set kk 0.0; set xk 0.0; set xq 0.0; set kq 0.0
    foreach r $rows {
        lassign $r - x k q
        set dx [expr {$x - $mx}]; set dk [expr {$k - $mk}]; set dq [expr {$q - $mq}]
        set xx [expr {$xx + $dx * $dx}]; set kk [expr {$kk + $dk * $dk}]; set xk [expr {$xk + $dx * $dk}]
        set xq [expr {$xq + $dx * $dq}]; set kq [expr {$kq + $dk * $dq}]
    }
    set det [expr {$xx * $kk - $xk * $xk}]
    if {$xx <= 0 || $kk <= 0 || abs($det) <= 1e-12 * $xx * $kk} { return -code error "fit3: the interval and k do not vary apart" }
    set c1 [expr {($xq * $kk - $kq * $xk) / $det}]
    set c2 [expr {($kq * $xx - $xq * $xk) / $det}]
    set c0 [expr {$mq - $c1 * $mx - $c2 * $mk}]
    set ss 0.0
    foreach r $rows { lassign $r - x k q; set e [expr {$q - $c0 - $c1 * $x - $c2 * $k}]; set ss [expr {$ss + $e * $e}] }
    return [list $c0 $c1 $c2 [expr {sqrt($ss / $n)}]]
}

proc loopdeck::lock_time {p phase0} {
    # The source's edge starts half its 20 ps before the reference crosses vdd/2 at the pin.
    return [expr {[dict get $p t_first] + [dict get $p lock_offset] + $phase0 - $loopdeck::tedge / 2.0}]
}

# The reference's rising edges for a start PHASE0 seconds late against the lock point at the
# first comparison and at every later one: COUNT counted edges (and, before them, the early edge
# that clears the PFD when the retimer's start-up edges set it). The first divider cycle after
# reset is N VCO periods long while the accumulator's own sequence starts with the next, so at
# channel N+F a reference of one period throughout would put the second comparison F VCO periods
# (31 ps at 16+1/8) later against its divider edge than the first (docs/failures/loop-first-cycle.md).
# So the first counted edge is PHASE0 after its own lock point, and the edges from the second on
# are a periodic grid PHASE0 after the second's lock point (with its split k, at the measured step
# per unit of k); the first period of the reference is F VCO periods shorter than the rest.
proc loopdeck::ref_edges {ctx p phase0 count} {
    if {![string is integer -strict $count] || $count < 2} { return -code error "ref_edges: count must be 2 or more" }
    set tref [dict get $ctx tref]
    set tv [expr {1.0 / [dict get $ctx ftarget]}]
    # (An integer channel measures no step per unit of k; its k is the same at every comparison.)
    set g [dict get $p dac_gain]
    set unit [expr {($g eq "" ? 1.0 : $g) * $tv / 16.0}]
    set e1 [lock_time $p $phase0]
    set e2 [expr {[dict get $p t_second] + [dict get $p lock_offset] + [dict get $p k_second] * $unit + $phase0 - $loopdeck::tedge / 2.0}]
    if {$e2 - $e1 < 0.5 * $tref || $e2 - $e1 > 1.5 * $tref} { return -code error "ref_edges: the second comparison's lock point lies [format %.4g [expr {$e2 - $e1}]] s after the first's" }
    set edges {}
    if {[dict get $p early_start]} {
        set early [expr {$e1 - $tref}]
        if {$early < [lindex [dict get $p glitch1] end] + 50e-12} {
            return -code error "the reference's early edge at $early s comes before the retimer's start-up edges end"
        }
        lappend edges $early
    }
    lappend edges $e1
    for {set n 0} {$n < $count - 1} {incr n} { lappend edges [expr {$e2 + $n * $tref}] }
    return $edges
}

# ----------------------------------------------------------------------------- the model's fit
# The band's curve for the model: from POINTS ({vctrl f} each, Hz), the point nearest V0 and then
# each next nearest that lies SPACING (V) or more from every point kept; returns {vs fs}, vctrl
# ascending. Points closer than that are dropped: their frequencies differ by little more than
# the crossings' own error, and a monotone cubic's slope between two such points would take it.
# Fails with fewer than 3 points kept or a frequency that does not rise with vctrl.
proc loopdeck::band_curve {points v0 {spacing 10e-3}} {
    set v0 [measure::need_number v0 $v0]
    set rows {}
    foreach pt $points {
        if {[llength $pt] != 2} { return -code error "band_curve: a point is not {vctrl f}: $pt" }
        lassign $pt v f
        lappend rows [list [expr {abs([measure::need_number vctrl $v] - $v0)}] $v [measure::need_positive f $f]]
    }
    set kept {}
    foreach r [lsort -real -index 0 $rows] {
        lassign $r - v f
        set far 1
        foreach k $kept { if {abs([lindex $k 0] - $v) < $spacing} { set far 0; break } }
        if {$far} { lappend kept [list $v $f] }
    }
    if {[llength $kept] < 3} { return -code error "band_curve: [llength $kept] points [expr {$spacing * 1e3}] mV or more apart, 3 needed" }
    set kept [lsort -real -index 0 $kept]
    set vs [lmap k $kept {lindex $k 0}]
    set fs [lmap k $kept {lindex $k 1}]
    for {set i 1} {$i < [llength $fs]} {incr i} {
        if {[lindex $fs $i] <= [lindex $fs [expr {$i - 1}]]} { return -code error "band_curve: the frequency does not rise with vctrl ($vs: $fs)" }
    }
    return [list $vs $fs]
}

# R1, C1, C2, R2 and C3 of the lpf cell in NETLIST at the corner's rfac and cfac from HEADER: a
# dict r1_ohm c1_f c2_f r2_ohm c3_f. Each element must be written {VALUE*rfac} or {VALUE*cfac}
# (VALUE a number with an optional k, p or f), as the cell draws them.
proc loopdeck::lpf_values {netlist header} {
    set body [lpf_body $netlist]
    set hdr [deck::slurp $header]
    foreach f {rfac cfac} {
        if {![regexp -line -nocase "^\\.param\\s+$f\\s*=\\s*(\[0-9.eE+-\]+)" $hdr -> v] || ![string is double -strict $v]} {
            return -code error "the header $header sets no $f"
        }
        set fac($f) $v
    }
    set out [dict create]
    foreach {name key fac_name} {R1 r1_ohm rfac C1 c1_f cfac C2 c2_f cfac R2 r2_ohm rfac C3 c3_f cfac} {
        if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+\\{(\[0-9.\]+)(\[kpf\]?)\\*$fac_name\\}" $body -> v unit]} {
            return -code error "the lpf cell in $netlist has no $name of the form {N*$fac_name}"
        }
        set mult [dict get {"" 1.0 k 1e3 p 1e-12 f 1e-15} $unit]
        dict set out $key [expr {$v * $mult * $fac($fac_name)}]
    }
    return $out
}

# The charge law of the pump as the loop's own comparisons show it, from a run of the deck with
# -pump sense: TIMES and CUR (i(vpump), the pump's current into the filter, A), the COMPARISONS
# {t_ref t_phi0 t_phi1 k} (s; t_phi1 the first phi1 edge after t_phi0), the channel's VCO period
# TV and the reference period TREF. Per comparison:
#   q     the net charge into the filter over the reference period about t_ref (C)
#   i16   the sixteen units' current just before the reference edge: minus the mean current over
#         [t_ref - 60 ps, t_ref - 10 ps], when every unit conducts (t_ref - t_phi1 of 70 ps or
#         more is required) (A)
#   iup   the up source's current: the mean over [t_ref + 100 ps, t_ref + 300 ps] (A)
#   tup   the up pulse: from t_ref to where the current, after t_ref + 100 ps, falls through half
#         of iup (s)
# Then with I the mean of i16: a moved reference edge moves every unit's end alike, so
# q + I (t_ref - t_phi0) depends on k alone; a line in k through it gives the lock point
# lock_s = a / I (k = 0, no charge) and dac_gain = b / (Iu Tv), Iu = I / 16 (the charge that a
# unit of k takes, over Iu Tv: 1 for an exact DAC); bend_k (the k seen, ascending) and
# bend_units (each k's mean departure from the line, in Iu Tv, the model's b(k)). Also the
# line's slope I_fit of a fit of q in t_ref - t_phi0 and k together (a check: the interval must
# vary apart from k), rms_fc (the departures of single comparisons from the line and bend,
# fC rms) and rows {t_ref dt k q i16}. A comparison whose charge departs from the line in k by
# more than OUTLIER (C, default 2 fC: some 15 times the departures of a clean comparison, a
# tenth of a lost reset race's) is left out, the worst first, the line fitted again each time,
# and listed in outliers {t_ref departure_C}
# (docs/failures/loop-ff-frac-sideband.md). Fails with fewer than 8 comparisons left, fewer
# than 2 values of k, a quarter or more of the comparisons left out, a phi1 too near the
# reference edge, or an up pulse that does not end.
proc loopdeck::charge_law {times cur comparisons tv tref {outlier 2e-15}} {
    set tv [measure::need_positive tv $tv]
    set tref [measure::need_positive tref $tref]
    if {[llength $comparisons] < 8} { return -code error "charge_law: [llength $comparisons] comparisons, 8 or more needed" }
    set rows {}
    set iups {}
    set tups {}
    set all_t $times
    set all_i $cur
    foreach c $comparisons {
        if {[llength $c] != 4} { return -code error "charge_law: a comparison is not {t_ref t_phi0 t_phi1 k}: $c" }
        lassign $c tr tp0 tp1 k
        if {![string is integer -strict $k] || $k < 0 || $k > 16} { return -code error "charge_law: no split $k" }
        if {!($tp0 < $tp1)} { return -code error "charge_law: phi1 ($tp1 s) does not follow phi0 ($tp0 s)" }
        if {$tr - $tp1 < 70e-12} { return -code error "charge_law: the reference edge at $tr s comes [format %.1f [expr {($tr - $tp1) * 1e12}]] ps after phi1, under 70 ps" }
        # the samples of this comparison's period alone (and one either side), for speed
        set ia [expr {max(0, [lsearch -sorted -real -bisect $all_t [expr {$tr - $tref / 2.0}]])}]
        set ib [expr {[lsearch -sorted -real -bisect $all_t [expr {$tr + $tref / 2.0}]] + 1}]
        set times [lrange $all_t $ia $ib]
        set cur [lrange $all_i $ia $ib]
        set q [integral $times $cur [expr {$tr - $tref / 2.0}] [expr {$tr + $tref / 2.0}]]
        set i16 [expr {-[integral $times $cur [expr {$tr - 60e-12}] [expr {$tr - 10e-12}]] / 50e-12}]
        set iup [expr {[integral $times $cur [expr {$tr + 100e-12}] [expr {$tr + 300e-12}]] / 200e-12}]
        if {$i16 <= 0 || $iup <= 0} { return -code error "charge_law: at $tr s the units draw [format %.3g $i16] A and the up source gives [format %.3g $iup] A" }
        # the up pulse's end: the first fall of the current through iup / 2 after t_ref + 100 ps
        set tup ""
        set tp ""
        foreach t $times v $cur {
            if {$t > $tr + $tref / 2.0} break
            if {$tp ne "" && $t > $tr + 100e-12 && $vp >= $iup / 2.0 && $v < $iup / 2.0} {
                set tup [expr {$tp + ($iup / 2.0 - $vp) * ($t - $tp) / ($v - $vp) - $tr}]
                break
            }
            set tp $t; set vp $v
        }
        if {$tup eq ""} { return -code error "charge_law: the up pulse after the reference edge at $tr s does not end within half a period" }
        lappend rows [list $tr [expr {$tr - $tp0}] $k $q $i16]
        lappend iups $iup
        lappend tups $tup
    }
    set n [llength $rows]
    set i16 [expr {[tcl::mathop::+ {*}[lmap r $rows {lindex $r 4}]] / $n}]
    # x = q + I dt against k
    set ks [lsort -integer -unique [lmap r $rows {lindex $r 2}]]
    if {[llength $ks] < 2} { return -code error "charge_law: the split is $ks at every comparison: no gain to fit" }
    lassign [fit2 [lmap r $rows {list 0 [lindex $r 2] 0 [expr {[lindex $r 3] + $i16 * [lindex $r 1]}]}]] a b -
    # comparisons that depart by more than OUTLIER from the line: the worst left out and the line
    # fitted again, until none does (at most a quarter of them)
    set outliers {}
    while {1} {
        set worst -1; set wx 0.0; set j 0
        foreach r $rows {
            set x [expr {[lindex $r 3] + $i16 * [lindex $r 1] - $a - $b * [lindex $r 2]}]
            if {abs($x) > $outlier && abs($x) > abs($wx)} { set worst $j; set wx $x }
            incr j
        }
        if {$worst < 0} break
        lappend outliers [list [lindex $rows $worst 0] $wx]
        if {4 * [llength $outliers] >= [llength $comparisons]} { return -code error "charge_law: [llength $outliers] of [llength $comparisons] comparisons depart by more than [expr {$outlier * 1e15}] fC from the line in k" }
        set rows [lreplace $rows $worst $worst]
        set iups [lreplace $iups $worst $worst]
        set tups [lreplace $tups $worst $worst]
        set n [llength $rows]
        if {$n < 8} { return -code error "charge_law: $n comparisons left after the outliers, 8 or more needed" }
        set i16 [expr {[tcl::mathop::+ {*}[lmap r $rows {lindex $r 4}]] / $n}]
        set ks [lsort -integer -unique [lmap r $rows {lindex $r 2}]]
        if {[llength $ks] < 2} { return -code error "charge_law: the split is $ks at every comparison left: no gain to fit" }
        lassign [fit2 [lmap r $rows {list 0 [lindex $r 2] 0 [expr {[lindex $r 3] + $i16 * [lindex $r 1]}]}]] a b -
    }
    set outliers [lsort -real -index 0 $outliers]
    set unit [expr {$i16 / 16.0 * $tv}]
    set bends {}
    set ss 0.0
    foreach k $ks {
        set res {}
        foreach r $rows {
            if {[lindex $r 2] != $k} continue
            lappend res [expr {[lindex $r 3] + $i16 * [lindex $r 1] - $a - $b * $k}]
        }
        set m [expr {[tcl::mathop::+ {*}$res] / [llength $res]}]
        lappend bends [expr {$m / $unit}]
        foreach x $res { set ss [expr {$ss + ($x - $m) ** 2}] }
    }
    # the check: q in dt and k together (the fit fails when the interval moved only with k)
    if {[catch {fit3 $rows} f3]} { return -code error "charge_law: $f3" }
    return [dict create i16 $i16 lock_s [expr {$a / $i16}] dac_gain [expr {$b / $unit}] \
        bend_k $ks bend_units $bends i_fit [expr {-[lindex $f3 1]}] rms_fc [expr {sqrt($ss / $n) * 1e15}] \
        iup [expr {[tcl::mathop::+ {*}$iups] / $n}] tup [expr {[tcl::mathop::+ {*}$tups] / $n}] rows $rows \
        outliers $outliers]
}

# ----------------------------------------------------------------------------- the logic
# Which logic the deck co-simulates: ctrl (rtl/ctrl_cosim.sv, the whole deltatile_ctrl) or loop
# (rtl/loop_cosim.sv: the accumulator and the residue modulator alone, the static codes on the
# rails), for a tree without the first.
proc loopdeck::cosim_kind {ctx} {
    return [expr {[file exists [file join [dict get $ctx root] rtl ctrl_cosim.sv]] ? "ctrl" : "loop"}]
}

# The logic's band, icode and hold at the core's pins at the times TLIST (see the header).
proc loopdeck::pin_codes {ctx p times wave tlist} {
    if {[loopdeck::cosim_kind $ctx] ne "ctrl"} { return {} }
    set codes {}
    foreach {col want} [list bandc [dict get $p band] icodec [dict get $p icode] holdc 0] {
        if {![dict exists $wave $col]} { return -code error "loopdeck: the run wrote no $col" }
        foreach t $tlist {
            lappend codes [list [string range $col 0 end-1] $t [deck::sample_at $times [dict get $wave $col] $t] $want]
        }
    }
    return $codes
}

# The code samples off their want by more than 0.1, as sentences (see the header).
proc loopdeck::code_departures {codes} {
    set said {}
    foreach c $codes {
        if {[llength $c] != 4} { return -code error "loopdeck: a code's check is {name t got want}, not '$c'" }
        lassign $c name t got want
        foreach v [list $t $got $want] {
            if {![string is double -strict $v]} { return -code error "loopdeck: the $name sample '$c' is not numbers" }
        }
        if {abs($got - $want) > 0.1} {
            lappend said "the logic's $name at the core's pins read [format %.3f $got] at [format %.2f [expr {$t * 1e9}]] ns, not the preset's $want"
        }
    }
    return $said
}

# What loopdeck::compile's logic depends on, for a context and a preset: {N F band}.
proc loopdeck::logic_key {ctx p} {
    return [list [dict get $ctx nint] [dict get $ctx fword] [dict get $p band]]
}

proc loopdeck::compile {ctx p} {
    set root [dict get $ctx root]
    set vvp [file join [dict get $ctx dir] loop.vvp]
    set nint [dict get $ctx nint]
    set fword [dict get $ctx fword]
    # K_LAG = 1: the divider takes the ratio presented during cycle n for the length of cycle n+1
    # (spice/mmd.sp), so the split follows the accumulator one divider cycle later.
    if {[cosim_kind $ctx] eq "ctrl"} {
        set top ctrl_cosim
        set params [list -P ctrl_cosim.N=$nint -P ctrl_cosim.F=$fword -P ctrl_cosim.K_LAG=1 -P ctrl_cosim.BAND=[dict get $p band]]
        set sources [glob [file join $root rtl *.sv]]
    } else {
        set top loop_cosim
        set params [list -P loop_cosim.N=$nint -P loop_cosim.F=$fword -P loop_cosim.K_LAG=1]
        set sources [lmap f {loop_cosim frac_acc residue_mod} {file join $root rtl $f.sv}]
    }
    if {[catch {exec iverilog -g2012 -I [file join $root rtl] -s $top {*}$params -o $vvp {*}$sources 2>@1} said]} {
        return -code error "iverilog failed on rtl/: $said"
    }
    return $vvp
}

# ----------------------------------------------------------------------------- the deck
# The core as a subcircuit of the deck, from spice/deltatile_core.sp: as it is (shared supplies,
# the pump on the filter), or with each block's vdd on a port vdd_BLOCK of its own (split), and
# with the pump's output and the filter's input apart on ports cp_pump and cp_filter (held).
proc loopdeck::core_text {ctx supplies pump} {
    variable blocks
    set path [file join [dict get $ctx root] spice deltatile_core.sp]
    set lines {}
    # Join continuation lines.
    foreach line [split [deck::slurp $path] \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set out "* generated by benches/lib/loopdeck.tcl from spice/deltatile_core.sp (supplies $supplies, pump $pump)\n"
    set inside 0
    set seen {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} { continue }
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne "deltatile_core"} { return -code error "$path: a .subckt other than deltatile_core" }
            set ports [lrange $words 2 end]
            if {[lrange $ports end-1 end] ne {vdd vss}} { return -code error "$path: the core's last ports are not vdd vss" }
            set ports [lrange $ports 0 end-2]
            if {$supplies eq "split"} { foreach {inst name} $blocks { lappend ports vdd_$name } } else { lappend ports vdd }
            if {$pump in {held sense}} { lappend ports cp_pump cp_filter }
            append out ".subckt deltatile_core_deck [join $ports] vss\n"
            set inside 1
            continue
        }
        if {$first eq ".ends"} { append out ".ends deltatile_core_deck\n"; set inside 0; continue }
        if {!$inside} { continue }
        set inst $first
        if {![dict exists $blocks $inst]} { return -code error "$path: instance $inst is not one of the blocks the deck builder knows" }
        lappend seen $inst
        set n [llength [lsearch -all -exact $words vdd]]
        if {$n != 1} { return -code error "$path: instance $inst names vdd $n times" }
        if {$supplies eq "split"} { set words [lmap w $words {expr {$w eq "vdd" ? "vdd_[dict get $blocks $inst]" : $w}}] }
        if {$pump in {held sense} && $inst in {xpd xlpf}} {
            set to [expr {$inst eq "xpd" ? "cp_pump" : "cp_filter"}]
            set c [llength [lsearch -all -exact $words cp]]
            if {$c != 1} { return -code error "$path: instance $inst names cp $c times" }
            set words [lmap w $words {expr {$w eq "cp" ? $to : $w}}]
        }
        append out "[join $words]\n"
    }
    foreach {inst name} $blocks {
        if {$inst ni $seen} { return -code error "$path: no instance $inst" }
    }
    return $out
}

# A PWL text for the reference with rising edges at EDGES (ascending): each edge TEDGE long, high
# for half a period or until half-way to the next edge, whichever is shorter.
proc loopdeck::ref_pwl {edges tref tedge} {
    set pts {0 0}
    set n [llength $edges]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $edges $i]
        if {$i > 0 && $t <= [lindex $edges [expr {$i - 1}]] + 4 * $tedge} { return -code error "reference edges closer than [expr {4 * $tedge}] s" }
        if {$t <= 0} { return -code error "a reference edge at or before 0 s" }
        set high [expr {$tref / 2.0 - $tedge}]
        if {$i < $n - 1} { set high [expr {min($high, ([lindex $edges [expr {$i + 1}]] - $t) / 2.0 - $tedge)}] }
        lappend pts [format %.6e $t] 0 [format %.6e [expr {$t + $tedge}]] {{vdd}} \
            [format %.6e [expr {$t + $tedge + $high}]] {{vdd}} [format %.6e [expr {$t + 2 * $tedge + $high}]] 0
    }
    return "pwl([join $pts])"
}

proc loopdeck::deck {ctx p name tstop args} {
    variable blocks
    variable tedge
    set o [dict create -tref0 "" -ref_edges "none" -supplies shared -pump loop -save {}]
    foreach {k v} $args {
        if {![dict exists $o $k]} { return -code error "loopdeck::deck: unknown option $k" }
        dict set o $k $v
    }
    set supplies [dict get $o -supplies]
    set pump [dict get $o -pump]
    if {$supplies ni {shared split}} { return -code error "loopdeck::deck: -supplies is shared or split, not $supplies" }
    if {$pump ni {loop held sense}} { return -code error "loopdeck::deck: -pump is loop, held or sense, not $pump" }
    set vdd [dict get $ctx vdd]
    set tref [dict get $ctx tref]
    set half [expr {$vdd / 2.0}]
    set kind [cosim_kind $ctx]
    set vc0 [dict get $p vctrl0]
    set text [head $ctx "deltatile loop on transistors: $name"]
    append text [core_text $ctx $supplies $pump]
    set sup_logic vdd
    if {$supplies eq "split"} {
        foreach {inst b} $blocks { append text "vdd_$b vdd_$b 0 {vdd}\n" }
        append text "vdd_logic vdd_logic 0 {vdd}\n"
        set sup_logic vdd_logic
    }
    # The reference: 250 MHz, 20 ps edges, behind 200 ohm.
    if {[dict get $o -ref_edges] ne "none"} {
        set edges [dict get $o -ref_edges]
        if {[llength $edges] == 0} {
            append text "vref refsrc 0 0\n"
        } else {
            append text "vref refsrc 0 [ref_pwl [measure::need_ascending ref_edges $edges] $tref $tedge]\n"
        }
    } else {
        set tref0 [dict get $o -tref0]
        if {$tref0 eq ""} { set tref0 [lock_time $p 0.0] }
        set start [expr {[dict get $p early_start] ? $tref0 - $tref : $tref0}]
        if {[dict get $p early_start] && $start < [lindex [dict get $p glitch1] end] + 50e-12} {
            return -code error "the reference's early edge at $start s comes before the retimer's start-up edges end"
        }
        set width [expr {$tref / 2.0 - $tedge}]
        append text "vref refsrc 0 pulse(0 {vdd} $start $tedge $tedge $width $tref)\n"
    }
    append text "rref refsrc ref 200\n"
    # The logic's reset: high at t = 0, a falling edge at reset_assert, released before the
    # first divider edge (loopdeck::reset_pwl).
    append text "vrst rstsrc 0 [reset_pwl $loopdeck::reset_assert $loopdeck::reset_release $loopdeck::reset_edge]\n"
    append text ".model adcb adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12\n"
    # The bridges stand for the output registers' complement outputs (a 1 is 0 V), and each bit
    # reaches the core through one drvi inverter, which restores its sense.
    append text ".model dacb dac_bridge out_low=$vdd out_high=0 t_rise=20p t_fall=20p\n"
    set outs {}
    set analog {}
    foreach b {4 3 2 1 0} { lappend outs d_r$b; lappend analog a_r$b }
    for {set b 15} {$b >= 0} {incr b -1} { lappend outs d_k$b; lappend analog a_k$b }
    if {$kind eq "ctrl"} {
        # rtl/ctrl_cosim.sv: din = {clk_ref, clk_div, rst_n, bb},
        # dout = {ratio[4:0], k[15:0], band[2:0], icode[3:0], hold, fast, locked, cal_failed}.
        append text "aadc \[ref phi0 rstsrc bb\] \[d_clkref d_clkdiv d_rstn d_bb\] adcb\n"
        foreach b {2 1 0} { lappend outs d_b$b; lappend analog a_b$b }
        foreach b {3 2 1 0} { lappend outs d_i$b; lappend analog a_i$b }
        lappend outs d_hold d_fast d_locked d_calf
        lappend analog a_hold a_fast a_locked a_calf
        append text "alogic \[d_clkref d_clkdiv d_rstn d_bb\] \[[join $outs]\] null logic\n"
    } else {
        # rtl/loop_cosim.sv: din = {clk_ref, clk_div, rst_n}, dout = {ratio, k}.
        append text "aadc \[ref phi0 rstsrc\] \[d_clkref d_clkdiv d_rstn\] adcb\n"
        append text "alogic \[d_clkref d_clkdiv d_rstn\] \[[join $outs]\] null logic\n"
    }
    # The compiled logic by a name relative to the run folder, where ngspice runs: ngspice lowers
    # the case of the deck's text, sim_args included.
    append text ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"loop.vvp\"\] delay=20p\n"
    append text "adac \[[join $outs]\] \[[join $analog]\] dacb\n"
    foreach b {0 1 2 3 4} { append text "xdr$b a_r$b ratio$b $sup_logic 0 drvi\n" }
    for {set b 0} {$b < 16} {incr b} { append text "xdk$b a_k$b k$b $sup_logic 0 drvi\n" }
    set statics {}
    if {$kind eq "ctrl"} {
        foreach b {0 1 2} { append text "xdb$b a_b$b band$b $sup_logic 0 drvi\n"; lappend statics band$b }
        foreach b {0 1 2 3} { append text "xdi$b a_i$b icode$b $sup_logic 0 drvi\n"; lappend statics icode$b }
        append text "xdh a_hold hold $sup_logic 0 drvi\n"
        lappend statics hold
        # fast (the lpf cell's fast-lock switch): 0 throughout, no channel write in the run
        append text "xdf a_fast fast $sup_logic 0 drvi\n"
        lappend statics fast
    } else {
        # The static codes (band, icode, hold = 0, fast = 0) on the rails, as in the preset's ring decks.
        foreach b {0 1 2} { lappend statics [rail [expr {([dict get $p band] >> $b) & 1}]] }
        foreach b {0 1 2 3} { lappend statics [rail [expr {([dict get $p icode] >> $b) & 1}]] }
        lappend statics 0 0
    }
    append text "xcore ref ratio0 ratio1 ratio2 ratio3 ratio4"
    for {set b 0} {$b < 16} {incr b} { append text " k$b" }
    append text " [join $statics] phi0 bb clk_out"
    if {$supplies eq "split"} { foreach {inst b} $blocks { append text " vdd_$b" } } else { append text " vdd" }
    if {$pump in {held sense}} { append text " cp_pump cp_filter" }
    append text " 0 deltatile_core_deck\n"
    if {$pump eq "held"} { append text "vpump cp_pump 0 $vc0\nvfilter cp_filter 0 $vc0\n" }
    # sensed: i(vpump) flows from the pump's output through the source into the filter
    if {$pump eq "sense"} { append text "vpump cp_pump cp_filter 0\n" }
    append text "cload clk_out 0 25f\n"
    # The run starts from the initial conditions below with every other node at 0 V and the
    # supplies on (uic): the dynamic nodes of the divider have no DC operating point of their
    # own. The ring starts at a full-swing phase (osc and n3 low, n2 high), as the preset's ring
    # decks do; the PFD's flops start cleared. The supply nodes are named
    # too: with uic, a capacitor's initial charge is the difference of its nodes' initial
    # conditions (docs/failures/loop-bias-start.md).
    set ic "v(vdd)=$vdd"
    if {$supplies eq "split"} { foreach {inst b} $blocks { append ic " v(vdd_$b)=$vdd" }; append ic " v(vdd_logic)=$vdd" }
    append text ".ic $ic v(xcore.osc)=0 v(xcore.xvco.n2)=$vdd v(xcore.xvco.n3)=0\n"
    # The loop filter as it stands between comparisons in lock: cp and vctrl (C2 and C3, the
    # nanosecond scale) at vctrl0 plus the comparisons' mean dip (vctrl_lock, from the lock probe),
    # and C1's node nz at vctrl0 itself: in lock no mean current flows through R1, so nz sits at
    # the mean of cp, which is vctrl0 (docs/failures/loop-filter-start-c1.md). With the pump held,
    # vctrl0 and the filter's input a source. The fast-lock switch is off (fast = 0): its gate's
    # complement fastb at vdd, and its node nf, which R5 ties to cp, at cp's voltage.
    # Sensed, cp is the two ports on either side of vpump, both at cp's voltage.
    if {$pump eq "loop"} {
        set vl [dict get $p vctrl_lock]
        set lpf "v(xcore.vctrl)=$vl v(xcore.xlpf.nz)=$vc0 v(xcore.cp)=$vl v(xcore.xlpf.nf)=$vl v(xcore.xlpf.fastb)=$vdd"
    } elseif {$pump eq "sense"} {
        set vl [dict get $p vctrl_lock]
        set lpf "v(xcore.vctrl)=$vl v(xcore.xlpf.nz)=$vc0 v(cp_pump)=$vl v(cp_filter)=$vl v(xcore.xlpf.nf)=$vl v(xcore.xlpf.fastb)=$vdd"
    } else {
        set lpf "v(xcore.vctrl)=$vc0 v(xcore.xlpf.nz)=$vc0 v(xcore.xlpf.nf)=$vc0 v(xcore.xlpf.fastb)=$vdd"
    }
    append text ".ic $lpf\n"
    append text ".ic [join [dict get $p bias_ic]]\n"
    append text ".ic v(xcore.xpd.up)=0 v(xcore.xpd.xpfd.upn)=$vdd v(xcore.xpd.xpfd.q0)=0 v(xcore.xpd.xpfd.q0b)=$vdd v(xcore.xpd.xpfd.q1)=0 v(xcore.xpd.xpfd.q1b)=$vdd\n"
    # The retimer's two flops start low and consistent with their inputs (d = 0): q = 0, qb and
    # the precharged r_y at vdd, and the first stage's x = !d and n1 at vdd. With x left at 0 V
    # the first rising edge of osc found r_y still charged, and both flops' outputs rose once
    # within 0.1 ns of the start, setting the PFD (docs/failures/loop-preset-timestep.md).
    append text ".ic v(phi0)=0 v(xcore.phi1)=0"
    foreach ff {x0 x1} { append text " v(xcore.xret.$ff.qb)=$vdd v(xcore.xret.$ff.r_y)=$vdd v(xcore.xret.$ff.x)=$vdd v(xcore.xret.$ff.n1)=$vdd" }
    append text "\n"
    # The divider's ratio gates closed on the bits of the logic's reset ratio N, as in the preset's
    # ring decks, so that the first divider cycle does not hang on the drivers' first output
    # (loopdeck::mmd_ic).
    append text "[mmd_ic xcore.xmmd. [dict get $ctx nint] $vdd [dict get $ctx netlist] [file join [dict get $ctx root] spice mmd.sp]]\n"
    append text "[dict get $ctx options]\n"
    append text ".tran 1p $tstop 0 [dict get $ctx tmax] uic\n"
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    set saves "v(xcore.osc) v(ref) v(phi0) v(xcore.phi1) v(xcore.vctrl)"
    foreach b {0 1 2 3 4} { append saves " v(ratio$b)" }
    for {set b 0} {$b < 16} {incr b} { append saves " v(k$b)" }
    if {$kind eq "ctrl"} {
        append saves " v(a_locked) v(a_calf) v(hold)"
        foreach b {0 1 2} { append saves " v(band$b)" }
        foreach b {0 1 2 3} { append saves " v(icode$b)" }
    }
    append text "save $saves [join [dict get $o -save]]\n"
    append text "run\n"
    set ks {}
    for {set b 0} {$b < 16} {incr b} { lappend ks "v(k$b)" }
    append text "let ksum = ([join $ks +]) / $vdd\n"
    append text "let rsum = (16*v(ratio4) + 8*v(ratio3) + 4*v(ratio2) + 2*v(ratio1) + v(ratio0)) / $vdd\n"
    append text "let osc = v(xcore.osc)\nlet refp = v(ref)\nlet ph0 = v(phi0)\nlet ph1 = v(xcore.phi1)\nlet vctrl = v(xcore.vctrl)\n"
    set cols "osc refp ph0 ph1 vctrl ksum rsum"
    # The bridges present the complement: a logic 1 is 0 V.
    if {$kind eq "ctrl"} {
        # The codes at the core's pins, after the drivers: band and icode as numbers, hold.
        append text "let locked = 1 - v(a_locked) / $vdd\nlet cal_failed = 1 - v(a_calf) / $vdd\n"
        append text "let bandc = (4*v(band2) + 2*v(band1) + v(band0)) / $vdd\n"
        append text "let icodec = (8*v(icode3) + 4*v(icode2) + 2*v(icode1) + v(icode0)) / $vdd\n"
        append text "let holdc = v(hold) / $vdd\n"
        append cols " locked cal_failed bandc icodec holdc"
    }
    append text "wrdata $name.dat $cols [join [dict get $o -save]]\n"
    append text "rusage everything\n"
    append text ".endc\n.end\n"
    return $text
}

# The run's statistics from `rusage everything`, as a dict (the keys that the log gives).
proc loopdeck::stats {log} {
    set out [dict create]
    foreach {key pattern} {
        points {Transient timepoints\s*=\s*(\d+)}
        accepted {Accepted timepoints\s*=\s*(\d+)}
        rejected {Rejected timepoints\s*=\s*(\d+)}
        iterations {Transient iterations\s*=\s*(\d+)}
        tran_s {Transient analysis time\s*=\s*([0-9.]+)}
        load_s {Transient load time\s*=\s*([0-9.]+)}
    } {
        if {[regexp $pattern $log -> v]} { dict set out $key $v }
    }
    return $out
}

proc loopdeck::run {ctx name text} {
    return [lindex [run_all $ctx [list $name $text]] 0]
}

# Runs the decks NAMES_TEXTS ({name text name text ...}) at once, one ngspice each
# (deck::ngspice_all), and returns for each, in that order, what loopdeck::run returns.
proc loopdeck::run_all {ctx names_texts} {
    set dir [dict get $ctx dir]
    set names {}
    foreach {name text} $names_texts {
        deck::spit [file join $dir $name.sp] $text
        lappend names $name
    }
    set logs [deck::ngspice_all $dir [lmap name $names {string cat $name .sp}]]
    set out {}
    foreach {name text} $names_texts log $logs {
        set ::loopdeck::cpu($name) [deck::cpu_seconds $name.sp]
        set wave [measure::read_wrdata [file join $dir $name.dat]]
        set times [dict get $wave time]
        if {![regexp {\.tran\s+\S+\s+(\S+)} $text -> tstop]} { return -code error "the deck $name has no .tran" }
        if {[lindex $times end] < 0.999 * $tstop} { return -code error "the run $name ended at [lindex $times end] s, before $tstop s" }
        lappend out [dict create log $log wave $wave cpu_s $::loopdeck::cpu($name) stats [stats $log]]
    }
    return $out
}

# The transistors of a deck: the included netlists (all but the header) and the deck itself.
proc loopdeck::devices {ctx name} {
    set texts [lmap path [lrange [dict get $ctx includes] 1 end] {deck::slurp $path}]
    lappend texts [deck::slurp [file join [dict get $ctx dir] $name.sp]]
    return [deck::count_devices $texts]
}

# ----------------------------------------------------------------------------- a phase step
# The output phase at each reference edge: the mean, over the VCO's rising edges within half a
# reference period of the edge, of t_i - (t_0 + i / f), t_0 the first VCO edge of the list.
# Returns a list of {t_ref theta_s}; an edge with no VCO edge about it fails.
proc loopdeck::output_phase {vco_edges ref_edges f tref} {
    set es [measure::need_ascending vco_edges $vco_edges]
    set rs [measure::need_ascending ref_edges $ref_edges]
    set f [measure::need_positive f $f]
    if {[llength $es] < 2} { return -code error "output_phase: fewer than 2 VCO edges" }
    set t0 [lindex $es 0]
    set out {}
    set j 0
    set n [llength $es]
    foreach tr $rs {
        set a [expr {$tr - $tref / 2.0}]
        set b [expr {$tr + $tref / 2.0}]
        if {$a < $t0 || $b > [lindex $es end]} { return -code error "output_phase: the VCO edges do not cover the reference edge at $tr s" }
        while {$j < $n && [lindex $es $j] < $a} { incr j }
        set sum 0.0; set m 0
        for {set i $j} {$i < $n && [lindex $es $i] < $b} {incr i} {
            set sum [expr {$sum + ([lindex $es $i] - $t0) - $i / $f}]
            incr m
        }
        if {$m == 0} { return -code error "output_phase: no VCO edge about the reference edge at $tr s" }
        lappend out [list $tr [expr {$sum / $m}]]
    }
    return $out
}

# The output phase after a reference step at T_STEP in the waveform WAVE (the loop deck's
# wrdata dict): {t theta k k_before drift}, the PERIODS reference edges after T_STEP and at each
# the output phase (output_phase) less its mean at the two reference edges before the step; the
# split k at each of those edges (split_at), at the two before the step, and the output phase's
# move from the first of those two to the second (s: what is left of the start, one period).
proc loopdeck::step_response {wave vdd ftarget tref t_step periods} {
    set times [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set vco [measure::crossings $times [dict get $wave osc] $half rise]
    set refs [measure::crossings $times [dict get $wave refp] $half rise]
    set before {}
    set after {}
    foreach t $refs {
        # (T_STEP lies half a period before the first delayed edge: the two edges before it lie
        # half a period and one and a half before T_STEP, well inside the window)
        if {$t > $t_step - 2.0 * $tref && $t < $t_step} { lappend before $t }
        if {$t > $t_step} { lappend after $t }
    }
    if {[llength $before] != 2} { return -code error "phase_step: [llength $before] reference edges in the two periods before the step, not 2" }
    if {[llength $after] != $periods} { return -code error "phase_step: [llength $after] reference edges after the step, not $periods" }
    set ph [output_phase $vco [concat $before $after] $ftarget $tref]
    set base [expr {([lindex $ph 0 1] + [lindex $ph 1 1]) / 2.0}]
    set ts {}
    set theta {}
    foreach pair [lrange $ph 2 end] {
        lappend ts [lindex $pair 0]
        lappend theta [expr {[lindex $pair 1] - $base}]
    }
    # the split that the PFD/DAC held at each of those comparisons (the two before the step, then
    # the PERIODS after it): the residue's pattern, which the model's run is aligned to
    set ks [split_at $wave [concat $before $after]]
    return [list $ts $theta [lrange $ks 2 end] [lrange $ks 0 1] [expr {[lindex $ph 1 1] - [lindex $ph 0 1]}]]
}

# The split k (0..16) that the PFD/DAC held at each time of TIMES in the loop deck's wrdata dict
# WAVE: its ksum column there, rounded; a value more than 0.1 from a whole number (k changing at
# that instant) or outside 0..16 fails.
proc loopdeck::split_at {wave times} {
    set t [dict get $wave time]
    set ksum [dict get $wave ksum]
    set out {}
    foreach tr $times {
        set v [deck::sample_at $t $ksum $tr]
        set k [expr {round($v)}]
        if {abs($v - $k) > 0.1 || $k < 0 || $k > 16} { return -code error "split_at: k reads [format %.3f $v] at $tr s, not a whole split" }
        lappend out $k
    }
    return $out
}

proc loopdeck::phase_step {ctx args} {
    return [lindex [phase_steps $ctx [list $args]] 0]
}

# Several phase-step runs at once (loopdeck::run_all): RUNS is a list of option lists, each as
# phase_step takes them; returns a list of what phase_step returns, in RUNS' order. The decks are
# independent (each its own name), so they run side by side, one ngspice each. Every deck of the
# run folder takes its logic from the one DIR/loop.vvp (loopdeck::compile), so the runs must need
# the same logic (loopdeck::logic_key: N, F and the band): runs that do not fail before any deck
# runs and before any given preset is compiled, since each would otherwise run the last compile.
proc loopdeck::phase_steps {ctx runs} {
    set decks {}
    set prep {}
    set names {}
    set setup {}
    set logic ""
    foreach opts $runs {
        set o [dict create -step 20e-12 -settle 6 -periods 36 -preset "" -frac "" -name phase_step]
        foreach {k v} $opts {
            if {![dict exists $o $k]} { return -code error "loopdeck::phase_step: unknown option $k" }
            dict set o $k $v
        }
        set c $ctx
        if {[dict get $o -frac] ne ""} {
            set c [context -header [dict get $ctx header] -netlist [dict get $ctx netlist] -dir [dict get $ctx dir] -root [dict get $ctx root] -frac [dict get $o -frac]]
        }
        set step [measure::need_number step [dict get $o -step]]
        set settle [dict get $o -settle]
        set periods [dict get $o -periods]
        if {![string is integer -strict $settle] || $settle < 3} { return -code error "phase_step: -settle must be 3 or more periods" }
        if {![string is integer -strict $periods] || $periods < 2} { return -code error "phase_step: -periods must be 2 or more" }
        set name [dict get $o -name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} { return -code error "phase_step: -name must be a word, not $name" }
        if {$name in $names} { return -code error "phase_steps: two runs named $name" }
        lappend names $name
        set p [dict get $o -preset]
        set given [expr {$p ne ""}]
        if {!$given} { set p [preset $c] }
        set key [logic_key $c $p]
        if {$logic eq ""} {
            set logic $key
        } elseif {$key ne $logic} {
            return -code error "phase_steps: the runs need different logic (N, F and band $logic, then $key), and they share [file join [dict get $ctx dir] loop.vvp]"
        }
        lappend setup [list $c $p $given $name $step $settle $periods]
    }
    foreach s $setup {
        lassign $s c p given name step settle periods
        if {$given} { compile $c $p }
        set tref [dict get $c tref]
        # At lock from the first comparison; every edge from the (SETTLE+1)-th counted on is late by STEP.
        set edges [ref_edges $c $p 0.0 [expr {$settle + $periods}]]
        set first [expr {[dict get $p early_start] ? 1 : 0}]
        set t_step [expr {[lindex $edges [expr {$first + $settle}]] - 0.5 * $tref}]
        set edges [lmap t $edges {expr {$t > $t_step ? $t + $step : $t}}]
        # The run ends a period after the last reference edge, so that the VCO's edges cover the half
        # period after it.
        set tstop [expr {[lindex $edges end] + $tref}]
        dict set decks $name [deck $c $p $name $tstop -ref_edges $edges]
        lappend prep [list $c $p $name $step $t_step $periods $tstop]
    }
    set results [run_all $ctx $decks]
    set out {}
    foreach pr $prep run $results {
        lassign $pr c p name step t_step periods tstop
        lassign [step_response [dict get $run wave] [dict get $c vdd] [dict get $c ftarget] [dict get $c tref] $t_step $periods] ts theta ks kb drift
        lappend out [dict create t $ts theta $theta k $ks k_before $kb drift_s $drift step_s $step cpu_s [dict get $run cpu_s] \
            devices [devices $c $name] band [dict get $p band] icode [dict get $p icode] \
            vctrl0 [dict get $p vctrl0] sim_ns [expr {$tstop * 1e9}] preset $p stats [dict get $run stats]]
    }
    return $out
}
