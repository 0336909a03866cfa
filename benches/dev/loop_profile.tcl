#!/usr/bin/env tclsh
# loop_profile: development bench (not a sign-off bench) of where the loop deck's processor time
# goes. It runs a short slice of the loop deck of benches/lib/loopdeck.tcl (SLICE ns, 24 by
# default, from the lock point plus 55 ps, as the loop bench starts) once as it is and once with
# each block in turn replaced by a stand-in, and prints for each run its processor time and
# ngspice's own statistics (time points, accepted and rejected steps, Newton iterations), so that
# each block's share is the difference from the whole deck. The stand-ins (development only, never
# in a product deck; the behavioural development loop's, dev/):
#   vco      the ring and its bank: a phase integrator (1 F charged by f0 + kvco (vctrl - vctrl0),
#            kvco 8 GHz/V) and osc = vdd/2 (1 + tanh(4 sin(2 pi phase))), as dev/loop_behavioural.sp
#   vcodiv   the ring as for vco, and the divider with the retimer: phi0 and phi1 as squares of
#            the integrator's phase over N+F (phi1 one VCO cycle later); the divider's share is the
#            difference from vco (ngspice runs one Icarus simulation a process, so the divider
#            cannot be a second d_cosim)
#   pump     the PFD/DAC removed (the filter keeps its charge; the loop is open for the slice)
#   outbuf   the output buffer and its 25 fF: a 1 fF capacitor on osc
#   bias     the bias cell: ideal sources at its operating point
#   drivers  the 21 drvi drivers of the logic's outputs: the bridges drive the core's pins
#   refbuf   the reference buffer: a 1 ohm resistor
#   logic    the co-simulated logic: ratio and k held (N, k = 0) by ideal sources
#   bridge5  not a stand-in: the logic's output bridges with 5 ps edges in place of 20 ps
# Usage (the signoff environment, as for the loop bench, or set by hand):
#   SIGNOFF_HEADER=.. SIGNOFF_NETLIST=.. SIGNOFF_DIR=.. SIGNOFF_FRAC=16.125 \
#     tclsh benches/dev/loop_profile.tcl [PRESET_FILE] [SLICE_NS] [VARIANT ...]
# PRESET_FILE is a preset dict written by a run (or "" to run loopdeck::preset). The runs go into
# SIGNOFF_DIR/profile_VARIANT.*. Exits non-zero when a run fails.
set root [pwd]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib pump_window.tcl]
source [file join $root benches lib loopdeck.tcl]

set pfile [lindex $argv 0]
set slice [expr {[llength $argv] > 1 ? [lindex $argv 1] : 24}]
set variants [expr {[llength $argv] > 2 ? [lrange $argv 2 end] : {full vco vcodiv pump outbuf bias drivers refbuf logic}}]
set ctx [loopdeck::context]
set dir [dict get $ctx dir]
set vdd [dict get $ctx vdd]
if {$pfile ne ""} { set p [deck::slurp $pfile] } else { set p [loopdeck::preset $ctx] }
loopdeck::compile $ctx $p
set tstop [expr {$slice * 1e-9}]
set base [loopdeck::deck $ctx $p profile $tstop -ref_edges [loopdeck::ref_edges $ctx $p 55e-12 [expr {int($slice / 4)}]]]

# Replaces the one line of TEXT that starts with PREFIX (a word) by NEW; fails when there is not
# exactly one.
proc swap {text prefix new} {
    set lines [split $text \n]
    set hits [lsearch -all -regexp $lines "^[string map {. \\.} $prefix]\\s"]
    if {[llength $hits] != 1} { error "swap: [llength $hits] lines start with $prefix" }
    return [join [lreplace $lines [lindex $hits 0] [lindex $hits 0] $new] \n]
}

set vc0 [dict get $p vctrl0]
set f0 [dict get $p fpreset]
set nint [dict get $ctx nint]
proc variant {name text} {
    global vdd vc0 f0 p nint
    switch -- $name {
        full { return $text }
        vco {
            set new "cph ph vss 1\nbph vss ph i='$f0 + 8e9 * (v(vctrl) - $vc0)'\nbosc osc vss v='0.5 * $vdd * (1 + tanh(4 * sin(2 * 3.14159265358979 * v(ph))))'"
            set text [swap $text xvco $new]
            return [string map [list "v(xcore.osc)=0" "v(xcore.osc)=0 v(xcore.ph)=0.75"] $text]
        }
        vcodiv {
            # The ring and the divider with the retimer: the phase integrator as for vco, and phi0
            # and phi1 as squares of the phase over N+F (the mean ratio; phi1 one VCO cycle later).
            set r [dict get $::ctx ratio]
            set text [variant vco $text]
            set sq "0.5 * $vdd * (1 + tanh(8 * sin(2 * 3.14159265358979 * (v(ph) - %s) / $r)))"
            set text [swap $text xmmd "bphi0 phi0 vss v='[format $sq 0.25]'"]
            set text [swap $text xret "bphi1 phi1 vss v='[format $sq 1.25]'"]
            regsub -all {v\(xcore\.xret\.[^)]*\)=\S+} $text "" text
            regsub -all {v\((phi0|xcore\.phi1)\)=\S+} $text "" text
            return $text
        }
        pump {
            set text [swap $text xpd "* no PFD/DAC in this slice"]
            regsub -all {v\(xcore\.xpd\.[^)]*\)=\S+} $text "" text
            return $text
        }
        outbuf { return [swap $text xbuf "cbuf osc vss 1f\nrbuf clk_out vss 1meg"] }
        bridge5 { return [string map {"t_rise=20p t_fall=20p" "t_rise=5p t_fall=5p"} $text] }
        bias {
            set ic [dict get $p bias_ic]
            foreach n {vbn vbp vbd} { regexp "v\\(xcore\\.$n\\)=(\\S+)" $ic -> v($n) }
            set text [swap $text xbias "vbn vbn vss $v(vbn)\nvbp vbp vss $v(vbp)\nvbd vbd vss $v(vbd)"]
            regsub -all {v\(xcore\.(vbn|vbp|vbd|xbias\.[^)]*)\)=\S+} $text "" text
            return $text
        }
        drivers {
            set lines {}
            foreach line [split $text \n] {
                if {[regexp {^xd([rk]\d+) (a_\S+) (\S+) \S+ 0 drvi$} $line -> n a y]} { set line "rd$n $a $y 1" }
                lappend lines $line
            }
            set text [join $lines \n]
            return [string map [list "out_low=$vdd out_high=0" "out_low=0 out_high=$vdd"] $text]
        }
        refbuf { return [swap $text xrefbuf "rrefbuf ref refb 1"] }
        logic {
            set text [swap $text alogic "* the logic held"]
            set text [swap $text adac "* the logic held"]
            set text [swap $text aadc "* the logic held"]
            global nint
            set lines {}
            foreach b {0 1 2 3 4} { lappend lines "vr$b a_r$b 0 [expr {(($nint >> $b) & 1) ? 0 : $vdd}]" }
            for {set b 0} {$b < 16} {incr b} { lappend lines "vk$b a_k$b 0 $vdd" }
            return "[join $lines \n]\n$text"
        }
        default { error "no variant $name" }
    }
}

puts [format "%-8s %8s %8s %8s %8s %10s %8s" variant cpu_s points accepted rejected iterations s/ns]
foreach v $variants {
    set name profile_$v
    set text [string map [list "* deltatile loop on transistors: profile" "* loop_profile slice: $v" "wrdata profile.dat" "wrdata $name.dat"] [variant $v $base]]
    set run [loopdeck::run $ctx $name $text]
    set s [dict get $run stats]
    set get {}
    foreach k {points accepted rejected iterations} { lappend get [expr {[dict exists $s $k] ? [dict get $s $k] : "?"}] }
    puts [format "%-8s %8.1f %8s %8s %8s %10s %8.2f" $v [dict get $run cpu_s] {*}$get [expr {[dict get $run cpu_s] / $slice}]]
    flush stdout
}
