# logic.tcl: the logic's self-checking bench (signoff bench `logic`, no corners).
#
# The whole logic, deltatile_ctrl (rtl/), with its loops closed around a real-number model of the
# analog loop in SystemVerilog (benches/logic/loop_model.sv), whose equations are those of the
# phase-domain model (model/pll.py) and whose parameters are that model's at the typical corner
# (model/params_tt.json, written into the run folder as model_params.svh by
# benches/logic/model_params.py). Icarus Verilog runs it.
#
# Steps, in the run folder $SIGNOFF_DIR:
#   1. rtl/icode_table_pkd.svh matches rtl/icode_table.svh (scripts/icode_pack.py --check).
#   2. The model's parameters and pll.phase_step's response at 16+1/8 (model_params.py).
#   3. The cases of benches/logic/tb_logic.sv, one Icarus run each (its header lists them): cold
#      start, a hop within a band and one across bands, the trim from a DAC gain 20 % high and
#      20 % low and with bb's decision point 50 and 60 ps off, the decision point where the pfd
#      cell puts it today and 50 ps before that (the trim must say it is out of reach, the lock
#      detector must still find lock), loss of lock and recovery, register
#      read-back, reset in mid-run, dynamic matching, the shape table, the fast-lock mode of a
#      5 % hop (fast for exactly its count of cycles at its code, none when it is off), and the two calibrations
#      that cannot succeed (no band reaches the channel; the trim saturates), in which the logic
#      must raise cal_failed and park, never lock.
#   4. The model against model/pll.py: the same reference phase step (20 ps at 16+1/8, the band
#      that band search picks, its icode, equal units, no trim), theta per reference period,
#      compared by benches/logic/step_check.py: step_diff_pct, the largest difference over the
#      160 periods after the step in % of the step (a check: at most 5).
#   5. The Icarus reset test of tests/rtl/tb_ctrl.sv: every output bit of deltatile_ctrl (and of
#      ctrl_cosim) 0 or 1 after reset: reset_unknowns.
# Prints: failures (failed checks of steps 1, 3, 4 and 5; a step that cannot run or prints no
# result counts as one), cases (cases of step 3 that ran to their result), cal_refused (cases in
# which the logic refused a calibration that cannot succeed: flagged, parked, never locked),
# reset_unknowns, step_diff_pct, cpu_s (processor time of every child process) and wall_s.
# Exits 1 when a step cannot run at all (a missing tool or file, a compile error).
#
# By hand: SIGNOFF_DIR=build/w-logic/run tclsh benches/logic.tcl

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

# compile: the cases, and the step case with the band override of the step's band
set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set bench [list [file join $root benches logic loop_model.sv] [file join $root benches logic tb_logic.sv]]
lassign [run iverilog -g2012 -I [file join $root rtl] -I $dir -s tb_logic -o tb_logic.vvp {*}$rtl {*}$bench] rc out
if {$rc != 0} { fail "iverilog (tb_logic) failed:\n$out" }
lassign [run iverilog -g2012 -I [file join $root rtl] -I $dir -s tb_logic -P tb_logic.BAND_RST=$step_band \
             -P tb_logic.N_RST=16 -P tb_logic.F_RST=8192 -o tb_step.vvp {*}$rtl {*}$bench] rc out
if {$rc != 0} { fail "iverilog (tb_logic, step) failed:\n$out" }
# every compile at the start, so that the whole run sees one state of rtl/ and of the table
lassign [run iverilog -g2012 -I [file join $root rtl] -o tb_ctrl.vvp {*}$rtl [file join $root tests rtl tb_ctrl.sv]] rc out
if {$rc != 0} { fail "iverilog (tb_ctrl) failed:\n$out" }

# 3. the cases
set case_names {cold hop_in hop_across trim_hi trim_lo trim_dp dp_now dp_ff lol regs reset_mid dem lut noband trimsat fast}
set cases 0
set cal_refused 0
foreach c $case_names {
    lassign [run vvp -n tb_logic.vvp +case=$c {*}$plus] rc out
    save case_$c.log $out
    foreach line [split $out \n] {
        if {[string match "FAIL*" $line] || [string match "  *" $line]} { puts "# $line" }
    }
    if {[regexp -line "^case $c: (\\d+) passed, (\\d+) failed, (\\d+) cycles$" $out -> p f n]} {
        incr cases
        incr failures $f
        if {$rc != 0 && $f == 0} { incr failures }
        puts "# case $c: $p passed, $f failed, $n reference cycles"
    } else {
        incr failures
        puts "# case $c: no result line (exit $rc)"
    }
    if {[regexp -line "^cal_refused $c$" $out]} { incr cal_refused }
}

# 4. the model against model/pll.py
lassign [run vvp -n tb_step.vvp +case=step {*}$plus] rc out
save case_step.log $out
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
lassign [run vvp -n tb_ctrl.vvp +icode4=[lindex $codes 4]] rc out
save tb_ctrl.log $out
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
puts "cases = $cases"
puts "cal_refused = $cal_refused"
if {$reset_unknowns ne ""} { puts "reset_unknowns = $reset_unknowns" }
if {$step_diff ne ""} { puts "step_diff_pct = $step_diff" }
puts [format "cpu_s = %.1f" $cpu]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
exit 0
