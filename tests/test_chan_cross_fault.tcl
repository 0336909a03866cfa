#!/usr/bin/env tclsh
# The logic bench's case async_chan against its deliberate test bug: tests/faults/chan_plain_register.patch
# (chan_cross's handshake replaced by a plain register through the same capture registers),
# applied to a copy of rtl/, must make async_chan fail its check of whole words and print a torn
# word; the same case on rtl/ as it is must pass. Both runs compile what the bench compiles
# (benches/logic.tcl's logic_sources: rtl/ but the capture registers, their model
# benches/logic/cdc_capture.sv, the loop model and the cases) in Icarus, with the model's
# parameters (benches/logic/model_params.py on model/params_tt.json) and the per-band codes of
# rtl/icode_table.svh, as the bench passes them. Also: the sources refused without the capture
# registers' file (the model would then replace nothing).
# Scratch: build/test_chan_cross_fault under the project's root. About 40 s of one core.
# Run: tclsh tests/test_chan_cross_fault.tcl   (exits 1 on any failed check)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set logic_procs_only 1
source [file join $root benches logic.tcl]

set failures 0
set checks 0
proc check {name ok} {
    global failures checks
    incr checks
    set ok [uplevel 1 [list expr $ok]]
    if {!$ok} { incr failures; puts "FAIL $name" } else { puts "ok   $name" }
}

set patch [file join $root tests faults chan_plain_register.patch]
set work [file join $root build test_chan_cross_fault]
file delete -force $work
file mkdir $work

# The per-band codes as the bench reads them (benches/logic.tcl, step 1's table line).
proc icode_args {root} {
    set codes {}
    set fh [open [file join $root rtl icode_table.svh] r]
    foreach line [split [read $fh] \n] {
        if {[string first ICODE_TABLE $line] >= 0 && ![string match "//*" [string trim $line]]} {
            foreach {- c} [regexp -all -inline {4'd(\d+)} $line] { lappend codes $c }
        }
    }
    close $fh
    if {[llength $codes] != 8} { error "rtl/icode_table.svh: no line of eight codes" }
    set plus {}
    for {set b 0} {$b < 8} {incr b} { lappend plus +icode$b=[lindex $codes $b] }
    return $plus
}

# async_chan on the tree at tree (its rtl/ and benches/logic/), in folder dir: {exit output}; a
# step that cannot run gives exit 127 and what it said.
proc run_case {tree dir} {
    global root
    file mkdir $dir
    if {[catch {exec python3 [file join $root benches logic model_params.py] [file join $root model params_tt.json] $dir 2>@1} said]} {
        return [list 127 "model_params.py: $said"]
    }
    if {[catch {logic_sources $tree} srcs]} { return [list 127 $srcs] }
    lassign $srcs rtl bench
    set vvp [file join $dir tb_logic.vvp]
    if {[catch {exec iverilog -g2012 -I [file join $tree rtl] -I $dir -s tb_logic -o $vvp {*}$rtl {*}$bench 2>@1} said]} {
        return [list 127 "iverilog: $said"]
    }
    set cwd [pwd]
    cd $dir
    set code [catch {exec vvp -n $vvp +case=async_chan {*}[icode_args $tree] 2>@1} out opts]
    cd $cwd
    set rc 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
    }
    return [list $rc $out]
}

foreach tool {python3 iverilog vvp patch} {
    check "$tool is on the PATH (the test runs it)" {[auto_execok $tool] ne ""}
}

# the patch says what it is
set fh [open $patch r]
set text [read $fh]
close $fh
check "the patch's first line says it is a deliberate test bug" {[string match "Deliberate test bug*" $text]}

# a copy of the tree with the patch applied
set copy [file join $work tree]
file mkdir [file join $copy benches]
file copy [file join $root rtl] [file join $copy rtl]
file copy [file join $root benches logic] [file join $copy benches logic]
set prc [catch {exec patch -p1 -d $copy -i $patch 2>@1} said]
check "the patch applies to a copy of rtl/ ($said)" {$prc == 0}

# the sources need the capture registers' file
set bare [file join $work bare]
file mkdir [file join $bare rtl]
file copy [file join $root rtl chan_cross.sv] [file join $bare rtl chan_cross.sv]
check "logic_sources refuses an rtl/ without cdc_capture.sv" {[catch {logic_sources $bare}]}

# the design as it is: async_chan passes
lassign [run_case $root [file join $work clean]] rc out
set clean_ok [regexp -line {^case async_chan: (\d+) passed, 0 failed, \d+ cycles$} $out -> np]
check "async_chan on rtl/ as it is: passes (exit $rc)" {$rc == 0 && $clean_ok}
check "async_chan on rtl/ as it is: no torn word printed" {![string match "*a torn word*" $out]}
regexp -line {^  async_chan: .* (\d+) met by one within the capture window.*$} $out -> met_clean
if {[info exists met_clean]} { puts "#   clean: $met_clean commits met within the window" }
if {!$clean_ok} { puts [join [lrange [split $out \n] end-30 end] \n] }

# the handshake replaced by a plain register: async_chan fails on the torn word
if {$prc == 0} {
    lassign [run_case $copy [file join $work patched]] rc out
    check "async_chan with the plain register: fails (exit $rc)" {$rc != 0}
    check "async_chan with the plain register: its check of whole words failed" \
        {[string match "*FAIL async_chan: async_chan: the divider's channel whole at every edge*" $out]}
    check "async_chan with the plain register: a torn word printed" \
        {[regexp -line {^  async_chan: the divider's channel \d+ \+ \d+ / 65536 at \d+: neither of the two, a torn word$} $out]}
    check "async_chan with the plain register: the case ran to its result line" \
        {[regexp -line {^case async_chan: \d+ passed, [1-9]\d* failed, \d+ cycles$} $out]}
    foreach line [split $out \n] {
        if {[string match "*torn*" $line] || [string match "FAIL*" $line]} { puts "#   patched: $line" }
    }
}

puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures == 0 ? 0 : 1}]
