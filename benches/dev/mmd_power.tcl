#!/usr/bin/env tclsh
# Dev bench: mean power of the mmd and of the retimer, each from its own supply, over whole div
# periods (from the 3rd div rising edge to the last), at one corner, clock frequency and ratio.
# Usage, from the project root: tclsh benches/dev/mmd_power.tcl CORNER FREQ_GHZ RATIO RUNDIR
# Prints `mmd.power_uw = P` and `retime.power_uw = P` (microwatts).
source [file join [pwd] benches dev mmd_common.tcl]
lassign $argv corner fghz n rundir
set vdd [dict get [corner $corner] vdd]
set f [expr {$fghz * 1e9}]
set text [mmdbench::deck $corner $f [mmdbench::static_ratio $n] [expr {(2 + 8 * $n) / $f}]]
set text [string map {"wrdata waves.txt v(clk) v(div) v(phi0) v(phi1)" "wrdata waves.txt v(clk) v(div) v(phi0) v(phi1) i(vddm) i(vddr)"} $text]
set w [mmdbench::run [file join $rundir power-$corner-$fghz-$n] $text]
set dr [mmdbench::edges $w div $vdd rise]
if {[llength $dr] < 5} { error "only [llength $dr] div edges" }
set a [lindex $dr 2]; set b [lindex $dr end]
proc mean_between {t y a b} {
    set s 0.0; set t0 ""; 
    foreach t1 $t y1 $y {
        if {$t0 ne "" && $t1 > $a && $t0 < $b} {
            set lo [expr {max($t0, $a)}]; set hi [expr {min($t1, $b)}]
            set s [expr {$s + 0.5 * ($y0 + $y1) * ($hi - $lo)}]
        }
        set t0 $t1; set y0 $y1
    }
    return [expr {$s / ($b - $a)}]
}
set keys [dict keys $w]
foreach {src name} {vddm mmd vddr retime} {
    set key [lsearch -inline -regexp $keys "(?i)^i\\($src\\)$|^$src#branch$"]
    if {$key eq ""} { error "no current of $src in the waveform file: $keys" }
    set i [mean_between [dict get $w time] [dict get $w $key] $a $b]
    puts [format "$name.power_uw = %.2f" [expr {-$i * $vdd * 1e6}]]
}
puts [format "# %s %s GHz ratio %d, over %d div periods" $corner $fghz $n [expr {[llength $dr] - 3}]]
