# run.tcl: runs the logic tests: frac_acc, residue_mod, loop_cosim, and the whole deltatile_ctrl
# through ctrl_cosim.
#
# usage: tclsh tests/rtl/run.tcl [SCRATCH_DIR]      (default build/tests_rtl under the project's root:
#        each worktree or clone keeps its own scratch, and nothing is left under /tmp)
#
# 1. Icarus bench tests/rtl/tb_frac_residue.sv over rtl/*.sv (self-checking, reset test).
# 1b. Icarus bench tests/rtl/tb_lock_det.sv on rtl/lock_det.sv (self-checking).
# 1c. Icarus bench tests/rtl/tb_frac_plain.sv: rtl/frac_acc.sv against the plain form of its
#     update, edge by edge (self-checking).
# 2. loop_cosim compiled for d_cosim (N = 16, F = 8192, K_LAG = 0) as loop.vvp.
# 3. ngspice smoke deck tests/rtl/cosim_smoke.sp in the scratch folder (one thread), then
#    tests/rtl/cosim_check.tcl on its output table.
# 4. Icarus bench tests/rtl/tb_ctrl.sv (ctrl_cosim and deltatile_ctrl: reset, vector order,
#    ratio, k with dynamic matching, the static codes), with the code of band 4 read from
#    rtl/icode_table.svh.
# 5. ctrl_cosim compiled for d_cosim (N = 16, F = 8192, BAND = 4, K_LAG = 1) as ctrl.vvp, the
#    ngspice smoke deck tests/rtl/ctrl_smoke.sp and tests/rtl/ctrl_check.tcl on its table.
# 6. rtl/icode_table_pkd.svh matches rtl/icode_table.svh (scripts/icode_pack.py --check).
# 7. Yosys (read_slang) synthesises deltatile_ctrl from rtl/*.sv with no error.
# Every compile takes -I ROOT/rtl: the logic includes icode_table_pkd.svh from there.
# Each step's "P passed, F failed" line is summed; a step that cannot run, or prints no
# such line, counts as one failure. Last line: "P passed, F failed"; exit 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] >= 1 ? [lindex $argv 0] : [file join $root build tests_rtl]}]]
file mkdir $work
set fh [open [file join $work .spiceinit] w]
puts $fh "set num_threads=1"
close $fh

set total_pass 0
set total_fail 0

# Run a command in the scratch folder; return {exit_code output}.
proc run_cmd {args} {
    global work
    set cwd [pwd]
    cd $work
    set code [catch {exec {*}$args 2>@1} out opts]
    cd $cwd
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 0]
        if {$ec eq "CHILDSTATUS"} {
            set rc [lindex [dict get $opts -errorcode] 2]
        } else {
            set rc 127
        }
    } else {
        set rc 0
    }
    return [list $rc $out]
}

# Add a step's last "P passed, F failed" line to the totals.
proc tally {step rc out} {
    global total_pass total_fail
    set hits [regexp -all -line -inline {^(\d+) passed, (\d+) failed$} $out]
    if {[llength $hits] >= 3} {
        lassign [lrange $hits end-2 end] -> p f
        incr total_pass $p
        incr total_fail $f
        if {$rc != 0 && $f == 0} { incr total_fail }
        puts "$step: $p passed, $f failed (exit $rc)"
    } else {
        incr total_fail
        puts "$step: no result line (exit $rc)"
        puts [join [lrange [split $out \n] end-20 end] \n]
    }
}

# A self-checking Icarus bench named name: compiled (iverilog -g2012 -o name.vvp, then
# compile_args), run (vvp -n name.vvp, then run_args), its lines that begin with one of the
# words in shown printed, its output saved as name.log where log is 1, and tallied as name. A
# compile that fails counts as one failure.
proc icarus_bench {name compile_args run_args shown {log 0}} {
    global work total_fail
    lassign [run_cmd iverilog -g2012 -o $name.vvp {*}$compile_args] rc out
    if {$rc != 0} {
        puts "iverilog ($name) failed:\n$out"
        incr total_fail
        return
    }
    lassign [run_cmd vvp -n $name.vvp {*}$run_args] rc out
    if {$log} {
        set fh [open [file join $work $name.log] w]
        puts $fh $out
        close $fh
    }
    foreach line [split $out \n] {
        foreach w $shown { if {[string match "$w*" $line]} { puts "  $line"; break } }
    }
    tally $name $rc $out
}

set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]

# 1. Icarus bench.
icarus_bench tb_frac_residue [list -I [file join $root rtl] {*}$rtl [file join $here tb_frac_residue.sv]] {} \
    {FAIL reset_unknowns} 1

# 1b. lock_det on made-up stimulus (tests/rtl/tb_lock_det.sv, self-checking).
icarus_bench tb_lock_det [list [file join $root rtl lock_det.sv] [file join $here tb_lock_det.sv]] {} {FAIL}

# 1c. frac_acc against the plain form of its update (tests/rtl/tb_frac_plain.sv, self-checking:
#     20000 random edges, torn words and saturation included; some 20 s).
icarus_bench tb_frac_plain [list [file join $root rtl frac_acc.sv] [file join $here tb_frac_plain.sv]] {} {FAIL}

# 2. loop.vvp for d_cosim; loop_cosim named as the root so that other modules in rtl/
#    cannot become a second root.
lassign [run_cmd iverilog -g2012 -I [file join $root rtl] -s loop_cosim -P loop_cosim.N=16 -P loop_cosim.F=8192 \
             -P loop_cosim.K_LAG=0 -o loop.vvp {*}$rtl] rc out
if {$rc != 0} {
    puts "iverilog (loop.vvp) failed:\n$out"
    incr total_fail
} else {
    # 3. ngspice smoke run and its check.
    file copy -force [file join $here cosim_smoke.sp] [file join $work cosim_smoke.sp]
    file delete -force [file join $work out.txt]
    lassign [run_cmd ngspice -b cosim_smoke.sp] rc out
    set fh [open [file join $work cosim_smoke.log] w]
    puts $fh $out
    close $fh
    if {$rc != 0} { puts "ngspice exit $rc" }
    lassign [run_cmd tclsh [file join $here cosim_check.tcl] out.txt cosim_smoke.log] rc2 out2
    puts [string trimright $out2]
    if {$rc != 0} { incr total_fail }
    tally "cosim_smoke" $rc2 $out2
}

# 4. The whole logic in Icarus. The code of band 4 comes from the table's one line.
set icode4 -1
set fh [open [file join $root rtl icode_table.svh] r]
foreach line [split [read $fh] \n] {
    if {[string first ICODE_TABLE $line] >= 0 && ![string match "//*" [string trim $line]]} {
        set codes [regexp -all -inline {4'd(\d+)} $line]
        if {[llength $codes] == 16} { set icode4 [lindex $codes 9] }
    }
}
close $fh
if {$icode4 < 0} {
    puts "rtl/icode_table.svh: no ICODE_TABLE line of eight codes"
    incr total_fail
} else {
    icarus_bench tb_ctrl [list -I [file join $root rtl] {*}$rtl [file join $here tb_ctrl.sv]] +icode4=$icode4 \
        {FAIL reset_unknowns}
    # 5. ctrl.vvp for d_cosim, the smoke run and its check.
    lassign [run_cmd iverilog -g2012 -I [file join $root rtl] -s ctrl_cosim -P ctrl_cosim.N=16 -P ctrl_cosim.F=8192 \
                 -P ctrl_cosim.BAND=4 -P ctrl_cosim.K_LAG=1 -o ctrl.vvp {*}$rtl] rc out
    if {$rc != 0} {
        puts "iverilog (ctrl.vvp) failed:\n$out"
        incr total_fail
    } else {
        file copy -force [file join $here ctrl_smoke.sp] [file join $work ctrl_smoke.sp]
        file delete -force [file join $work out.txt]
        lassign [run_cmd ngspice -b ctrl_smoke.sp] rc out
        set fh [open [file join $work ctrl_smoke.log] w]
        puts $fh $out
        close $fh
        if {$rc != 0} { puts "ngspice exit $rc" }
        lassign [run_cmd tclsh [file join $here ctrl_check.tcl] out.txt ctrl_smoke.log $icode4] rc2 out2
        puts [string trimright $out2]
        if {$rc != 0} { incr total_fail }
        tally "ctrl_smoke" $rc2 $out2
    }
}

# 6. The packed copy of the table is what its generator makes of the table now.
lassign [run_cmd python3 [file join $root scripts icode_pack.py] --check] rc out
puts "icode_pack: [string trim $out]"
if {$rc == 0} { incr total_pass } else { incr total_fail }

# 7. Every module synthesises: Yosys with read_slang, top deltatile_ctrl.
lassign [run_cmd yosys -q -p "read_slang -I [file join $root rtl] [join $rtl] --top deltatile_ctrl; synth -top deltatile_ctrl; check -assert"] rc out
if {$rc == 0} {
    incr total_pass
    puts "synthesis of deltatile_ctrl: passed"
} else {
    incr total_fail
    puts "synthesis of deltatile_ctrl failed:\n[join [lrange [split $out \n] end-15 end] \n]"
}

puts "$total_pass passed, $total_fail failed"
exit [expr {$total_fail == 0 ? 0 : 1}]
