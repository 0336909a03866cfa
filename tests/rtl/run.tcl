# run.tcl: runs the logic tests of frac_acc, residue_mod and loop_cosim.
#
# usage: tclsh tests/rtl/run.tcl [SCRATCH_DIR]      (default /tmp/work_logic)
#
# 1. Icarus bench tests/rtl/tb_frac_residue.sv over rtl/*.sv (self-checking, reset test).
# 2. loop_cosim compiled for d_cosim (N = 16, F = 8192, K_LAG = 0) as loop.vvp.
# 3. ngspice smoke deck tests/rtl/cosim_smoke.sp in the scratch folder (one thread), then
#    tests/rtl/cosim_check.tcl on its output table.
# Each step's "P passed, F failed" line is summed; a step that cannot run, or prints no
# such line, counts as one failure. Last line: "P passed, F failed"; exit 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [expr {[llength $argv] >= 1 ? [lindex $argv 0] : "/tmp/work_logic"}]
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

set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]

# 1. Icarus bench.
lassign [run_cmd iverilog -g2012 -o tb_frac_residue.vvp {*}$rtl \
             [file join $here tb_frac_residue.sv]] rc out
if {$rc != 0} {
    puts "iverilog (bench) failed:\n$out"
    incr total_fail
} else {
    lassign [run_cmd vvp -n tb_frac_residue.vvp] rc out
    set fh [open [file join $work tb_frac_residue.log] w]
    puts $fh $out
    close $fh
    foreach line [split $out \n] {
        if {[string match "FAIL*" $line] || [string match "reset_unknowns*" $line]} {
            puts "  $line"
        }
    }
    tally "tb_frac_residue" $rc $out
}

# 2. loop.vvp for d_cosim; loop_cosim named as the root so that other modules in rtl/
#    cannot become a second root.
lassign [run_cmd iverilog -g2012 -s loop_cosim -P loop_cosim.N=16 -P loop_cosim.F=8192 \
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

puts "$total_pass passed, $total_fail failed"
exit [expr {$total_fail == 0 ? 0 : 1}]
