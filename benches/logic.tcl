# logic.tcl: the logic's self-checking bench (signoff bench `logic`, no corners).
#
# The whole logic, deltatile_ctrl (rtl/), with its loops closed around a real-number model of the
# analog loop in SystemVerilog (benches/logic/loop_model.sv), whose equations are those of the
# phase-domain model (model/pll.py) and whose parameters are that model's at the typical corner
# (model/params_tt.json, written into the run folder as model_params.svh by
# benches/logic/model_params.py). Icarus Verilog runs it, but for the five full cold starts of the
# trim (vl_cases below), which the same files run in Verilator. The crossings' capture registers
# (rtl/cdc_capture.sv) are compiled as their behavioural model (benches/logic/cdc_capture.sv,
# logic_sources below): a capture whose input moved within the flops' setup and hold window (40 ps
# each side) takes each bit old or new by a seeded draw, so that a torn word can be seen at all in
# a simulation without delays; the reset test (step 5) compiles the product's own file.
#
# Steps, in the run folder $SIGNOFF_DIR:
#   1. rtl/icode_table_pkd.svh matches rtl/icode_table.svh (scripts/icode_pack.py --check).
#   2. The model's parameters and pll.phase_step's response at 16+1/8 (model_params.py).
#   3. The cases of benches/logic/tb_logic.sv, one run each, in Icarus, or in Verilator for the
#      five full cold starts (vl_cases; its header lists them; the runs of steps 3 to 5 go four at
#      once, the longest first, and are read in the cases' order, run_pool and longest_first
#      below): cold
#      start, a hop within a band and one across bands (no new cold start, the trim's word kept),
#      the trim's cold start from a DAC gain 20 % high and a word 20 % low (within 1 % of exact),
#      then locked with the trim tracking (no false loss of lock), with bb's decision point at the
#      ends of its spread over a die's mismatch at tt (the model bench's die table, dp_l0_ps
#      below: within 1 %) and 1 ns before the parameters' (bb never toggles: DP_FAIL,
#      GAIN kept, the lock detector must still find lock), a channel write while the trim tracks,
#      loss of lock and recovery, register read-back, reset in mid-run, dynamic matching, the
#      shape table, the fast-lock mode of a 5 % hop (fast for exactly its count of cycles at its
#      code, none when it is off), and the two calibrations that cannot succeed (no band reaches
#      the channel; the trim saturates), in which the logic must raise cal_failed and park, never
#      lock. The crossings and the way back from every stop (tb_logic.sv's header has each):
#      a channel committed in band search, phi0 at its own frequency and drifting phase, taken
#      whole, then 41 commits each aimed at a phi0 edge within the capture window, the channel
#      word whole at every edge and the Gray code never torn, at least 100 near captures on the
#      multi-bit crossings (async_chan; tests/test_chan_cross_fault.tcl runs it on a plain
#      register in place of the handshake, tests/faults/chan_plain_register.patch, which must
#      fail); N and F committed together, the divider never on one without the other
#      (chan_pair); 13 accepted (band search's count of every band within 2 of the tuning curves'),
#      11 and 25 refused with CHAN_REFUSED, the channel kept, no restart
#      (refuse); band search at 12+1/64, where band 7's divider edges come fastest, every band's
#      count as the curves give it and the model's band chosen (band_n12); the loop released 24 %
#      above the channel (band 6 by the override at 18+1/8), the divider at the ring's own rate,
#      pulled in by the pfd's frequency action and locked (pull_above); a LOCKWAIT time-out retried (retry_lock), a loss of lock in the trim's cold
#      start restarting it (retry_cold), a failed band search retried (retry_fail), and one that
#      can't succeed, parked after RETRY.MAX retries and ended by a restart (park). The
#      sequencer's ways out of the trim and its bounds: COLD_MAX + 1 losses of lock in the cold
#      start, TRIM_FAIL, the interrupted word cleared, the retry a cold start from GAIN
#      (cold_max); a loss of lock in CONFIRM at COLD_MAX, the word refused, GAIN on the residue,
#      a cold start on the retry (conf_refuse); a restart in CONFIRM refusing the word
#      (conf_restart); RETRY.MAX raised while parked, a retry with no restart (retry_raise);
#      RETRY.MAX = 0, parked at the first failure (retry_zero); LOCKED and LOCKWAIT flapping,
#      RETRY.LOSS counting the losses, cleared by LOCK_HOLD cycles locked, parked at the loss
#      after RETRY.MAX (flap); a slip of phi0 at the trim's last dithered comparison before a
#      restart, band search begun only once frac_acc has taken the phase's last step
#      (tail_slip); and in refuse 12 and 24 taken besides. Full cold
#      starts of the trim (1048575 reference cycles) only where the case checks the
#      word it reaches (trim_hi, trim_lo, dp_lo, dp_hi, at 16+1/64: the first-order dither, the
#      word held in lock after it, which trim_hi and trim_lo check; trim_slip at 22+1/64, the
#      second-order dither, on the product's own path to TRIM (lock_det's lock), the reference's
#      phase stepped in the cold start so that phi0 slips and doubles ten or more times each
#      while lock is held: no comparison whose residue is paired with a phase other than the
#      trim's own, every one on the accumulator's grid, the word within 1 %; the trim tracking with its
#      dither on in lock, at N >= 21, is track_hop's, at 22+x); the cases that check a cold start's flags
#      shorten it (cold, dp_out, reset_mid, trimsat, retry_cold, conf_refuse, conf_restart: the
#      bench moves the trim's count on; cold_max interrupts each at comparison 4000), and
#      those that need only the state after one preset it (hop_in, hop_across, track_hop).
#   4. The model against model/pll.py: the same reference phase step (20 ps at 16+1/8, the band
#      that band search picks, its icode, equal units, no trim), theta per reference period,
#      compared by benches/logic/step_check.py: step_diff_pct, the largest difference over the
#      160 periods after the step in % of the step (a check: at most 5).
#   5. The Icarus reset test of tests/rtl/tb_ctrl.sv: every output bit of deltatile_ctrl (and of
#      ctrl_cosim) 0 or 1 after reset: reset_unknowns; and deltatile_ctrl with a clk_div
#      asynchronous to clk_ref through resets at drifting phases (its clk_div reset synchroniser).
# Listed misses: the checks named in `listed` below, of the cases named there, fail for a reason
# of the design that the list gives; they stay in the run, are printed (passed or failed, with
# their figure and tolerance) and are counted apart, in listed_misses, not in failures. A listed
# check that prints no line, or a listed case that prints no result (a crash, a stop), counts in
# failures as any other.
# Prints: failures (failed checks of steps 1, 3, 4 and 5 but the listed misses; a step that cannot
# run or prints no result counts as one), listed_misses (failed checks of the listed cases that
# the list names), cases (cases of step 3 that ran to their result), cal_refused (cases in
# which the logic refused a calibration that cannot succeed: flagged, parked, never locked),
# reset_unknowns, step_diff_pct, cpu_s (processor time of every child process) and wall_s.
# Exits 1 when a step cannot run at all (a missing tool or file, a compile error).
#
# Cost: five full cold starts of the DAC-gain trim (1048575 reference cycles each since the cold
# start C3; the failure note "The LMS trim in the logic bench", its last section) and about 0.5
# million reference cycles besides. In Icarus a cold start's reference cycle cost about 270 us of
# processor time (trim_hi stopped at 30000 and 60000 cycles, scratch runs of 2026-12-22 00:11
# UTC, the machine shared), about 150 us of it the loop model's real-number work alone (its 6.5
# filter steps, fstep, and 2.7 steps of the divider's search, seek, a comparison; the model on
# its own around constant inputs, locked at 16.0), the rest the logic and the bench's checks (the
# clocks alone: 5 us): so the four took 1528 of the bench's 1726 s, and a cheaper model in Icarus
# could have saved at most about half of that. Verilator runs each in about 3 s and builds in 23
# to 30 s: `SIGNOFF_DIR=build/vl/base tclsh benches/logic.tcl --jobs 2` (the bench before the
# Verilator cases, 2026-12-21 23:51 to 2026-12-22 00:06 UTC, the machine shared) printed cpu_s
# 1726.3 and wall_s 867.0 (trim_hi 343.1 s of processor time, trim_lo 323.9, dp_lo 427.6, dp_hi
# 433.5); the same with the Verilator cases (`... build/vl/final ...`, 2026-12-22 00:25 to 00:27
# UTC) cpu_s 179.0 and wall_s 91.3 (the build 22.9 s, 13.0 s of wall time; trim_hi 3.6 s,
# trim_lo 4.4, dp_lo 4.1, dp_hi 5.4), every other figure and line the same but the four result
# lines' count of cycles, one fewer (tb_logic.sv, lk_prev). Now the longest runs are Icarus's
# (track_hop, reset_mid, cold, dp_out), and the bench's wall time about the Verilator build's
# and the Icarus cases' sum over the number at once (--jobs). Signoff's limit for the bench is 30
# minutes. With the loop model's divider edge by edge (events in time order, a filter step at
# each change of the pump's current, the divider's edge found by Newton's method on the step's
# closed form) the bench by hand printed cpu_s 870.5 and wall_s 458.6 (`SIGNOFF_DIR=build/lg-div2
# tclsh benches/logic.tcl --jobs 2`, 2026-12-22 19:57 to 20:05 UTC, the machine shared, its load
# 6 to 7; the two cases band_n12 and pull_above 22.0 s of it) against 736.0 and 383.7 on the
# model before it (`... build/lg-base ...`, 19:04 to 19:10 UTC, a lighter load); side by side on
# the same load (20:06 to 20:08 UTC) dp_out took 56.1 s of processor time before and 60.4 s with
# it, lol 22.5 and 20.6 s.
#
# By hand: SIGNOFF_DIR=build/w-logic/run tclsh benches/logic.tcl [--jobs N]
#   --jobs N   the runs of steps 3 to 5 at most N at once, and the Verilator build at most N
#              compiles at once (1 to 4; 4 when not given)

# bb's decision point less L0 (ps) in the cases dp_lo and dp_hi (passed as +dp_l0_ps): the ends
# of its spread over a die's mismatch at tt, from the die table of the model bench's step 5b on
# the pfd cell with its reset repaired (`signoff sim signoff/deltatile.toml model --corner tt`,
# a development run of 2026-12-20 13:26 UTC, schematic: every one of the 30 seeds measured; over
# the 17 whose lock point lies within the span of their lock line's comparisons, 350 to 1000 ps,
# -161.6 ps (seed 16) to +587.3 ps (seed 10); the others are refused by the bench's die table
# now; ss on the same rule, 18 seeds: -259.0 to +337.7 ps). An earlier table, on the cell before
# the repair (09:13 UTC, 22 seeds of 30): -168.2 to +688.5 ps. A new die table (a new pfd cell)
# changes them here.
set dp_l0_ps {dp_lo -161.6 dp_hi 587.3}

# The listed cases: a case, the tags of its listed checks (tb_logic's check_trim: trim_tol, the
# word within 1 % of exact cancellation; trim_flags, the cold start done, not at an end stop, no
# DP_FAIL) and the reason. Every other check of these cases counts in failures.
# dp_lo and dp_hi fail for two reasons (the failure note "The LMS trim in the logic bench", its
# section on dp_lo and dp_hi; the runs of 2026-12-22 05:39 to 06:31 UTC, this bench's dp_lo alone in
# Verilator and model/trim_reach.py, the parameters of model/params_tt.json as committed):
# -161.6 ps lies inside the first-order dither's timings at 16+1/64 (tau -0.65 of a period, where
# they reach -1 .. +2), but where they are sparse: some 3,600 of the cold start's comparisons
# update the word there, 43,000 at the parameters' own decision point (+76.3 ps), and the word
# scatters over the dither's realisation by some 0.6 to 0.7 % sd (48 dither seeds: this bench
# +0.36 % mean, 8 of 48 outside 1 %; the model +0.29 %, 9 of 48; the same seeds with the model's
# cold start begun where this bench's begins in the channel's residue pattern: the same mean to
# 0.04 %). The bench's own realisation (the module's SEED, its cold start's place in the pattern)
# landed at +1.87 %; with the crossings' capture registers drawn (benches/logic/cdc_capture.sv:
# a torn residue in the pull-in before the cold start changes the realisation) at +1.75 % and
# +1.15 % (`SIGNOFF_DIR=build/lg-meta tclsh benches/logic.tcl --jobs 2`, 2026-12-22 19:22 to 19:32
# UTC, commit 72914d1, and build/lg-meta2, 19:34 to 19:41 UTC, commit f424a26: the model's draws
# made word by word in the second); with the loop model's divider edge by edge (and before the
# capture registers' model) +0.14 %, its listed check passed (the bench by hand of 2026-12-22
# 19:57 UTC, build/lg-div2, commit 18eb71b): other draws of the same scatter, the listing stands.
# +587.3 ps (tau +2.35) lies beyond the timings' reach: bb never toggles there,
# some 110 updates, DP_FAIL.
set dp_lo_reason "at this decision point some 3,600 comparisons of the cold start update the word\
 (43,000 at the parameters' own), and the word scatters over the dither's realisation by some\
 0.7 % sd, so about one cold start in five misses 1 % of exact (an open item of the design, not of\
 the bench)"
set dp_hi_reason "the decision point lies beyond the reach of the first-order dither's timings at\
 16+1/64 (L0 - Tv to L0 + 2 Tv): bb never toggles at its threshold, DP_FAIL (an open item of the\
 design, not of the bench)"
# trim_lo's word: with the parameters of W11's model bench at tt (model/params_tt.json, the pump
# drawn for matching: the decision point 51.6 ps after L0, the DAC gain 1.0374) the cold start
# from 20 % low ends 1.13 % below exact (`signoff sim signoff/deltatile.toml logic --corner tt`,
# 2026-12-21 10:37 UTC, working tree of commit 0b48eec); the parameters of the development runs
# of 2026-12-20 (65.7 ps, 1.0429) ended it within 1 %. The cold start's 262144 comparisons of
# then left the word some 0.5 % rms of scatter from the dither's realisation (the model's twin,
# started at the exact word, three dither seeds), so 1 % was two of it: the trim's range and
# length, an open item of the design (pending trim_range), not of the bench. With the cold start
# C3 (1048575 comparisons, the gear by updates, the first-order dither below N = 21; 0.2 to 0.3 %
# of scatter in the model) trim_lo ended +0.70 % from exact and its listed check passed (run L2 of
# the failure note "The LMS trim in the logic bench", commit 1335cc3); the listing stands until
# trim_range is closed.
set trim_reason "the cold start's word scatters by some 0.5 % rms over the dither's realisation,\
 so 1 % of exact is two of it (an open item of the design, not of the bench)"
# cold (channel 16) and hop_across (its hop to 20+1/64) stand at ties of two bands at the hold
# preset on model/params_tt.json (tb_logic's lock_and_check: bands 4 and 5 at -25.80 and +24.68
# counts at 16, bands 5 and 6 at -31.63 and +31.47 at 20+1/64): band search counts each band's
# divider edges to within one edge, so the count's phase picks either band. On the parameters of
# the development runs of 2026-12-23 18:47 UTC (commit b40036a) cold's band search kept band 4,
# 1.12 counts farther than band 5 (its band_tie check, within one count), and hop_across's hop
# stayed in band 5 (its check across, another band); both locked within 1 ppm of the channel. On
# W24 (its own parameters) both cases passed these checks.
set tie_reason "the channel stands at a tie of two bands at the hold preset (within 1.2 counts of\
 each other's error), which band search's count of the divider's edges, to within one edge each,\
 decides either way (an open item of the bench's channels, not of the design's lock)"
set listed [dict create \
    cold [list {band_tie} $tie_reason] \
    hop_across [list {across} $tie_reason] \
    trim_lo [list {trim_tol} $trim_reason] \
    dp_lo [list {trim_tol trim_flags} $dp_lo_reason] \
    dp_hi [list {trim_tol trim_flags} $dp_hi_reason]]

# Counts one case's run of step 3: its name c, exit code rc and output out; tags, the tags of its
# listed checks (empty for a case that is not listed), and reason, why they are listed. Returns
# a dict: ran (1 when the run printed its result line "case C: P passed, F failed, N cycles"),
# failures (its failed checks less its listed misses; one more for a run with no result line, a
# non-zero exit with no failed check, a listed check with no "tagged" line, or more failed
# listed checks than failed checks), misses (its failed listed checks) and lines (the lines to
# print after '# ').
proc count_case {c rc out tags reason} {
    set lines {}
    foreach line [split $out \n] {
        if {[string match "FAIL*" $line] || [string match "  *" $line]} { lappend lines $line }
    }
    set failures 0
    set misses 0
    if {![regexp -line "^case $c: (\\d+) passed, (\\d+) failed, (\\d+) cycles$" $out -> p f n]} {
        lappend lines "case $c: no result line (exit $rc)"
        return [dict create ran 0 failures 1 misses 0 lines $lines]
    }
    if {$rc != 0 && $f == 0} { incr failures }
    set note ""
    foreach tag $tags {
        set seen 0
        foreach {- st fig} [regexp -all -line -inline "^tagged $c $tag (pass|fail): (.*)$" $out] {
            incr seen
            if {$st eq "fail"} {
                incr misses
                lappend lines "listed miss: $c $tag: $fig; listed: $reason"
            } else {
                lappend lines "listed check passed: $c $tag: $fig"
            }
        }
        if {$seen == 0} {
            incr failures
            lappend lines "listed check $c $tag: no line (it did not run)"
        }
    }
    if {$misses > $f} {
        incr failures
        lappend lines "case $c: $misses failed listed checks but $f failed checks (a garbled output)"
        set misses 0
    } else {
        incr failures [expr {$f - $misses}]
    }
    if {[llength $tags]} { set note " ($misses of them listed misses)" }
    lappend lines "case $c: $p passed, $f failed$note, $n reference cycles"
    return [dict create ran 1 failures $failures misses $misses lines $lines]
}

# The cases of step 3, in the order their results are read and printed, and every run of steps 3
# to 5 in the order they are started: the longest first, so that the last to start are short.
# The Icarus cases' processor times in the bench's run build/vl/base (the Cost paragraph above):
# track_hop 41.4 s, reset_mid 28.3, cold 26.4, dp_out 24.5, trimsat 19.5, hop_in 11.9, fast 10.5,
# hop_across 9.0, lol 8.8, dem 7.5, lut 7.0, noband 0.6, the step case 0.3, regs and the reset
# test 0.1; the four cold starts in Verilator 3.6 to 5.4 s each (build/vl/final); trim_slip, the
# fifth, 3.9 s (build/lg1, 2026-12-22 11:26 UTC, --jobs 2: the whole bench cpu_s 247.1, wall_s
# 132.6, the Verilator build 36.6 s of processor time; the machine shared). The cases of the
# crossings and the retries in the run `SIGNOFF_DIR=build/lg1 tclsh benches/logic.tcl --jobs 2`
# (2026-12-22 11:21 to 11:24 UTC, the machine shared; cpu_s 295.6, wall_s 163.2 for the whole
# bench): retry_cold 22.1 s, retry_lock 17.7, refuse 11.6, park 10.5, retry_fail 7.9, chan_pair
# 7.9, async_chan 4.8.
# The bench with the sequencer's cases, `SIGNOFF_DIR=build/lg-seq tclsh benches/logic.tcl --jobs 3`
# (2026-12-22 19:29 to 19:35 UTC, the machine shared: a load of about 6 on 8 cores, so every
# Icarus case ran some 1.5 to 2 times its time above): cpu_s 1040.2, wall_s 386.1, 32 cases; the
# longest track_hop 83.0 s of processor time, trimsat 73.1 (two shortened cold starts and two
# FAIL_HOLDs), reset_mid 66.4, retry_cold 56.9, dp_out 51.5, cold 49.2, flap 48.9, conf_refuse
# 46.0, tail_slip 46.1, retry_lock 36.3, cold_max 33.3, park 32.3, refuse 31.8, retry_raise 30.8,
# fast 25.6, conf_restart 22.2, noband 21.6 (four sequences now), retry_zero 9.1; the Verilator
# build 96.4 s, its five cases 7.6 to 10.9 s (trim_slip 10.9).
# With the capture registers' model and async_chan's 41 aimed commits
# (build/lg-meta2, above; the machine loaded, about 2.3 times slower than for build/lg1: lol took
# 20.2 s of processor time on the logic of 9d3524e and on this one alike, 8.8 s in build/vl/base):
# async_chan 16.6 s, the whole bench cpu_s 794.5 and wall_s 413.9. band_n12 11.8 s and
# pull_above 10.2 s (build/lg-div2, the loop model's divider edge by edge, commit 18eb71b).
set case_names {cold hop_in hop_across trim_hi trim_lo dp_lo dp_hi dp_out track_hop lol regs reset_mid dem lut noband trimsat fast
    trim_slip async_chan retry_lock retry_cold retry_fail park refuse chan_pair
    cold_max conf_refuse conf_restart retry_raise retry_zero flap tail_slip band_n12 pull_above}
set longest_first {trimsat flap conf_refuse track_hop tail_slip cold_max reset_mid refuse dp_out retry_cold cold noband
    conf_restart retry_raise retry_lock park fast hop_in hop_across retry_fail chan_pair lol band_n12 pull_above dem retry_zero async_chan lut
    trim_hi dp_lo dp_hi trim_lo trim_slip step regs tb_ctrl}

# Runs the commands of jobs (a list of name and command pairs) in folder dir, at most maxpar at
# once, started in the order given (the bench gives the longest first); each one's output (stdout
# and stderr) goes to dir/NAME.log. Returns a dict, for each name: rc (its exit code; 127 when
# it could not be started), out (its output), cpu (its processor time, user + system of the
# command and its children, by bash's `time`; 0 when bash printed none) and wall (seconds).
# Nothing is dropped: every job runs, a crash, a signal or a failed start included, and the
# caller reads the results in its own order.
proc run_pool {dir jobs maxpar} {
    set script {o=$1; t=$2; shift 2; TIMEFORMAT='%3U %3S'; { time "$@" > "$o" 2>&1 ; } 2> "$t"}
    set queue $jobs
    set running 0
    set results [dict create]
    set ::pool_finished {}
    while {[llength $queue] || $running > 0} {
        while {$running < $maxpar && [llength $queue]} {
            set queue [lassign $queue name cmd]
            set of [file join $dir $name.log]
            set tf [file join $dir $name.time]
            file delete -force $of $tf
            set t0 [clock milliseconds]
            if {[catch {open |[list bash -c $script bash $of $tf {*}$cmd 2>@1] r} ch]} {
                dict set results $name [dict create rc 127 out "could not start: $ch" cpu 0.0 wall 0.0]
                continue
            }
            fconfigure $ch -blocking 0
            fileevent $ch readable [list pool_event $ch $name $of $tf $t0]
            incr running
        }
        if {$running == 0} break
        if {![llength $::pool_finished]} { vwait ::pool_finished }
        foreach done $::pool_finished {
            lassign $done name r
            dict set results $name $r
            incr running -1
        }
        set ::pool_finished {}
    }
    return $results
}

# A job's channel is readable: at its end, its exit code, output and times (run_pool).
proc pool_event {ch name of tf t0} {
    set said [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
        if {$rc == 0} { set rc 127 }
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out ""
    if {[file readable $of]} {
        set fh [open $of r]
        set out [read $fh]
        close $fh
    }
    set cpu 0.0
    if {[file readable $tf]} {
        set fh [open $tf r]
        set t [read $fh]
        close $fh
        if {[regexp {([0-9.]+) ([0-9.]+)\s*$} $t -> u s]} { set cpu [expr {$u + $s}] }
        file delete -force $tf
    }
    set out [string trimright $out]
    if {$out eq ""} { set out [string trim $said] }
    lappend ::pool_finished [list $name [dict create rc $rc out $out cpu $cpu wall $wall]]
}

# The bench's arguments: returns the number of runs (and compiles) at once (--jobs N, 1 to 4; 4
# without it), or an error for anything else.
proc parse_jobs {argv} {
    set jobs 4
    set args $argv
    while {[llength $args]} {
        set args [lassign $args opt]
        if {$opt ne "--jobs" || ![llength $args]} { error "usage: tclsh benches/logic.tcl \[--jobs N\]" }
        set args [lassign $args jobs]
        if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
            error "logic.tcl: --jobs takes 1 to 4, not '$jobs'"
        }
    }
    return $jobs
}

# The cases that run in Verilator, not Icarus: the five full cold starts of the trim (1048575
# reference cycles each), the same tb_logic.sv and loop_model.sv built once a run in the run
# folder (vl_build_cmd; its compile's processor time is in cpu_s). Verilator is two-state: a
# case's checks of unknown output bits ("no output bit unknown in reset", and after reset at
# every cycle) cannot fail there, so every case that has no need of the time stays in Icarus,
# where those checks run, and so do the step case and the reset test (tb_ctrl: every output bit
# 0 or 1 after reset, reset_unknowns). None of the five reads an unknown: what they check is the
# word the cold start reaches (and, in trim_slip, the phase paired with each residue) and the
# lock after it.
set vl_cases {trim_hi trim_lo dp_lo dp_hi trim_slip}
set vl_mdir vl_obj
set vl_exe tb_logic_vl

# The Verilator build of tb_logic (the whole rtl/ as Icarus compiles it, loop_model.sv and
# tb_logic.sv) in the run folder dir, at most jobs compiles at once: the executable
# vl_mdir/vl_exe. --x-assign 1: tb_logic's rst_n starts at x, and in Icarus its drive to 0 at
# 100 ps is a falling edge (x to 0) that resets every register; two-state, x is read as 1 here,
# so that the same drive is the same edge (read as 0 there would be no edge, and no register
# would take its reset value). --x-initial 0: every variable without an initial value starts at
# 0. --sched-zero-delay: the model's delays are computed, and may round to 0 fs. The warnings
# turned off are the width lints of the logic's sized arithmetic (Icarus reads it by the
# standard's rules, as Verilator does) and the unconnected pins of the co-simulation wrappers,
# which tb_logic does not instantiate; any other warning stops the build.
proc vl_build_cmd {root dir rtl bench jobs} {
    global vl_mdir vl_exe
    return [list verilator --binary --timing -j $jobs --Mdir $vl_mdir -o $vl_exe --top-module tb_logic \
                --x-assign 1 --x-initial 0 --sched-zero-delay \
                -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-PINMISSING \
                -I[file join $root rtl] -I$dir {*}$rtl {*}$bench]
}

# The pool's job for one run of steps 3 to 5, c (a case of case_names, step or tb_ctrl): its name
# and command, run in the run folder. plus: the +icodeB=C arguments of every case; icode4: band
# 4's code, the reset test's. The cases of vl_cases run the Verilator build, the others, the step
# case and the reset test Icarus.
proc case_job {c plus icode4} {
    global dp_l0_ps vl_cases vl_mdir vl_exe
    if {$c eq "step"} { return [list case_step [list vvp -n tb_step.vvp +case=step {*}$plus]] }
    if {$c eq "tb_ctrl"} { return [list tb_ctrl [list vvp -n tb_ctrl.vvp +icode4=$icode4]] }
    set args [list +case=$c {*}$plus]
    if {[dict exists $dp_l0_ps $c]} { lappend args +dp_l0_ps=[dict get $dp_l0_ps $c] }
    if {$c in $vl_cases} { return [list case_$c [list [file join . $vl_mdir $vl_exe] {*}$args]] }
    return [list case_$c [list vvp -n tb_logic.vvp {*}$args]]
}

# The bench's sources under the project's root: {RTL BENCH}, RTL every module of rtl/ but the
# capture registers of the crossings (rtl/cdc_capture.sv), BENCH their behavioural model of the
# same name (benches/logic/cdc_capture.sv: each bit old or new by a seeded draw where its input
# changed within the flop's setup and hold window), the loop model and the cases. Every run of
# the bench, both simulators, compiles these; the other users of the logic compile rtl/ whole.
proc logic_sources {root} {
    set rtl {}
    foreach f [lsort [glob -directory [file join $root rtl] *.sv]] {
        if {[file tail $f] ne "cdc_capture.sv"} { lappend rtl $f }
    }
    if {[llength $rtl] == 0 || ![file exists [file join $root rtl cdc_capture.sv]]} {
        error "logic.tcl: rtl/ holds no logic or no cdc_capture.sv (the capture registers the model replaces)"
    }
    set bench [lmap f {cdc_capture.sv loop_model.sv tb_logic.sv} {file join $root benches logic $f}]
    return [list $rtl $bench]
}

# tests/test_logic_bench.tcl sources the definitions above (logic_procs_only set) and stops here.
if {[info exists ::logic_procs_only]} { return }

if {[catch {parse_jobs $argv} jobs_max]} {
    puts stderr $jobs_max
    exit 2
}
set root [pwd]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "logic.tcl: SIGNOFF_DIR is not set"
    exit 1
}
set dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $dir
set t_start [clock milliseconds]
set cpu 0.0
set failures 0
set broken 0

proc fail {msg} {
    puts stderr "logic.tcl: $msg"
    exit 1
}
foreach tool {python3 iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH (the bench runs it)" }
}

# Run a command in the run folder with its processor time (bash's `time`, user + system, added to
# cpu); returns {exit_code output}.
proc run {args} {
    global dir cpu
    set tf [file join $dir .time]
    set of [file join $dir .out]
    file delete -force $tf $of
    set script {TIMEFORMAT='%3U %3S'; { time "$@" > "$LOGIC_OUT" 2>&1 ; } 2> "$LOGIC_TIME"}
    set ::env(LOGIC_OUT) $of
    set ::env(LOGIC_TIME) $tf
    set code [catch {exec bash -c $script bash {*}$args} said opts]
    set out ""
    if {[file readable $of]} {
        set fh [open $of r]
        set out [read $fh]
        close $fh
    }
    if {[file readable $tf]} {
        set fh [open $tf r]
        set t [read $fh]
        close $fh
        if {[regexp {([0-9.]+) ([0-9.]+)\s*$} $t -> u s]} { set cpu [expr {$cpu + $u + $s}] }
    }
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
        if {$out eq ""} { set out $said }
    } else {
        set rc 0
    }
    return [list $rc [string trimright $out]]
}

proc save {name text} {
    global dir
    set fh [open [file join $dir $name] w]
    puts $fh $text
    close $fh
}

cd $dir

# 1. the packed table
lassign [run python3 [file join $root scripts icode_pack.py] --check] rc out
puts "# [string trim $out]"
if {$rc != 0} { incr failures }

# the per-band codes, from the table's one line
set codes {}
set fh [open [file join $root rtl icode_table.svh] r]
foreach line [split [read $fh] \n] {
    if {[string first ICODE_TABLE $line] >= 0 && ![string match "//*" [string trim $line]]} {
        foreach {- c} [regexp -all -inline {4'd(\d+)} $line] { lappend codes $c }
    }
}
close $fh
if {[llength $codes] != 8} { fail "rtl/icode_table.svh: no line of eight codes (read: $codes)" }
set plus {}
for {set b 0} {$b < 8} {incr b} { lappend plus +icode$b=[lindex $codes $b] }

# 2. the model's parameters
set params [file join $root model params_tt.json]
if {![file readable $params]} { fail "model/params_tt.json is missing" }
lassign [run python3 [file join $root benches logic model_params.py] $params $dir] rc out
save model_params.log $out
if {$rc != 0} { fail "model_params.py failed:\n$out" }
if {![regexp {step case band (\d+)} $out -> step_band]} { fail "model_params.py printed no step case band:\n$out" }
puts "# [string trim $out]"

# compile: the cases, and the step case with the band override of the step's band (Icarus), then
# the same tb_logic.sv, loop_model.sv and capture model in Verilator for the cases of vl_cases
# (vl_build_cmd)
if {[catch {logic_sources $root} srcs]} { fail $srcs }
lassign $srcs rtl bench
lassign [run iverilog -g2012 -I [file join $root rtl] -I $dir -s tb_logic -o tb_logic.vvp {*}$rtl {*}$bench] rc out
if {$rc != 0} { fail "iverilog (tb_logic) failed:\n$out" }
lassign [run iverilog -g2012 -I [file join $root rtl] -I $dir -s tb_logic -P tb_logic.BAND_RST=$step_band \
             -P tb_logic.N_RST=16 -P tb_logic.F_RST=8192 -o tb_step.vvp {*}$rtl {*}$bench] rc out
if {$rc != 0} { fail "iverilog (tb_logic, step) failed:\n$out" }
# every compile at the start, so that the whole run sees one state of rtl/ and of the table
# the reset test on the product's own capture registers (rtl/ whole, as tests/rtl/run.tcl compiles it)
lassign [run iverilog -g2012 -I [file join $root rtl] -o tb_ctrl.vvp {*}$rtl [file join $root rtl cdc_capture.sv] \
             [file join $root tests rtl tb_ctrl.sv]] rc out
if {$rc != 0} { fail "iverilog (tb_ctrl) failed:\n$out" }
file delete -force [file join $dir $vl_mdir]
lassign [run verilator --version] rc vl_version
set vl_cpu0 $cpu
set vl_t0 [clock milliseconds]
lassign [run {*}[vl_build_cmd $root $dir $rtl $bench $jobs_max]] rc out
save vl_build.log $out
if {$rc != 0 || ![file executable [file join $dir $vl_mdir $vl_exe]]} {
    fail "verilator (tb_logic, the cases $vl_cases) failed (exit $rc):\n[join [lrange [split $out \n] end-40 end] \n]"
}
puts [format "# %s: the build of %s, %.1f s of wall time, %.1f s of processor time" [string trim $vl_version] \
          [join $vl_cases ", "] [expr {([clock milliseconds] - $vl_t0) / 1000.0}] [expr {$cpu - $vl_cpu0}]]

# 3, 4 and 5: every run (the cases, the step case, the reset test) at once, at most four
# processes (run_pool; --jobs), the longest first; their results are read in the cases' own order.
if {[lsort $longest_first] ne [lsort [concat $case_names step tb_ctrl]]} {
    fail "longest_first does not list every case, step and tb_ctrl once"
}
set jobs {}
foreach c $longest_first {
    lappend jobs {*}[case_job $c $plus [lindex $codes 4]]
}
set results [run_pool $dir $jobs $jobs_max]
dict for {name r} $results { set cpu [expr {$cpu + [dict get $r cpu]}] }

# 3. the cases
set cases 0
set cal_refused 0
set listed_misses 0
foreach c $case_names {
    set r [dict get $results case_$c]
    set rc [dict get $r rc]
    set out [dict get $r out]
    set tags {}
    set reason ""
    if {[dict exists $listed $c]} { lassign [dict get $listed $c] tags reason }
    set k [count_case $c $rc $out $tags $reason]
    foreach line [dict get $k lines] { puts "# $line" }
    puts [format "# case %s: %.1f s of wall time, %.1f s of processor time" $c [dict get $r wall] [dict get $r cpu]]
    incr cases [dict get $k ran]
    incr failures [dict get $k failures]
    incr listed_misses [dict get $k misses]
    if {[regexp -line "^cal_refused $c$" $out]} { incr cal_refused }
}

# 4. the model against model/pll.py
set r [dict get $results case_step]
set rc [dict get $r rc]
puts [format "# step case: %.1f s of wall time, %.1f s of processor time" [dict get $r wall] [dict get $r cpu]]
set step_diff ""
if {$rc != 0 || ![file readable step_sv.txt]} {
    incr failures
    puts "# step: the model's run failed (exit $rc)"
} else {
    lassign [run python3 [file join $root benches logic step_check.py] step_sv.txt step_py.txt \
                 [file join $dir model_params.svh]] rc out
    save step_check.log $out
    puts "# [string trim $out]"
    if {[regexp -line {^step_diff_pct = (\S+)$} $out -> step_diff]} {
        if {$rc != 0} { incr failures }
    } else {
        incr failures
        puts "# step: step_check.py printed no step_diff_pct (exit $rc)"
    }
}

# 5. the reset test (compiled with the others, above)
set r [dict get $results tb_ctrl]
set rc [dict get $r rc]
puts [format "# reset test: %.1f s of wall time, %.1f s of processor time" [dict get $r wall] [dict get $r cpu]]
set out [dict get $r out]
set reset_unknowns ""
if {![regexp -line {^reset_unknowns = (\d+)$} $out -> reset_unknowns]} {
    incr failures
    puts "# reset test: no reset_unknowns line (exit $rc)"
}
if {[regexp -line {^(\d+) passed, (\d+) failed$} $out -> p f]} {
    incr failures $f
    if {$rc != 0 && $f == 0} { incr failures }
    puts "# reset test (tb_ctrl): $p passed, $f failed"
} else {
    incr failures
    puts "# reset test (tb_ctrl): no result line (exit $rc)"
}

puts "failures = $failures"
puts "listed_misses = $listed_misses"
puts "cases = $cases"
puts "cal_refused = $cal_refused"
if {$reset_unknowns ne ""} { puts "reset_unknowns = $reset_unknowns" }
if {$step_diff ne ""} { puts "step_diff_pct = $step_diff" }
puts [format "cpu_s = %.1f" $cpu]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
# the whole bench's processor time (its children's among it) and wall time, for CI's account
source [file join $root benches lib deck.tcl]
puts [deck::bench_cost $t_start]
exit 0
