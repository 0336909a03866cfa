# fastlock.tcl: the lpf cell's R1 with the fast-lock switch on and off, for the model bench
# (benches/model.tcl, step 6). The switch is a transmission gate whose resistance depends on the
# corner and on the voltage across its channel, so R1 with the switch on is measured on the cell
# itself rather than read from the netlist.
#
# The deck: the lpf cell of $SIGNOFF_NETLIST under $SIGNOFF_HEADER, hold = 0, fast = vdd (on) or 0
# (off), cp driven by a DC source at the control voltage VCP with an AC amplitude of 1 V; one AC
# point at 10 kHz. At that frequency every capacitor's reactance is far above every resistance
# (2 pi f R1 C1 is about 5e-5), so the network's impedance at cp, Z = (R1 + 1/sC1) || 1/sC2 ||
# (R2 + 1/sC3), has to first order the real part
#
#     Re Z = (R1 C1^2 + R2 C3^2) / (C1 + C2 + C3)^2,
#
# and R1 = (Re Z (C1 + C2 + C3)^2 - R2 C3^2) / C1^2, with C1, C2, C3 and R2 from the netlist at the
# corner (the wire load's 0.15 fF a node is 1e-6 of C1 and left out). The off value checks the
# measurement against the netlist's R1.

namespace eval fastlock {}

# R1 from the real part of the impedance at cp (the formula above). Fails on a value that is not a
# positive number or on capacitances that are not positive.
proc fastlock::r1_from_rez {rez c1 c2 c3 r2} {
    foreach {name v} [list "Re Z" $rez C1 $c1 C2 $c2] {
        if {![string is double -strict $v] || !($v > 0)} { return -code error "fastlock: $name must be a positive number, not '$v'" }
    }
    foreach {name v} [list C3 $c3 R2 $r2] {
        if {![string is double -strict $v] || $v < 0} { return -code error "fastlock: $name must be a number of 0 or more, not '$v'" }
    }
    set ct [expr {$c1 + $c2 + $c3}]
    set r1 [expr {($rez * $ct * $ct - $r2 * $c3 * $c3) / ($c1 * $c1)}]
    if {!($r1 > 0)} { return -code error "fastlock: Re Z = $rez ohm gives no positive R1" }
    return $r1
}

# The AC deck's text: the lpf cell with fast at STATE (1 on, 0 off), cp at VCP, the supply VDD.
proc fastlock::deck_text {header netlist vcp state vdd} {
    set f [expr {$state ? "vdd" : "0"}]
    set d "* fastlock: lpf, fast = $state, cp at $vcp V, impedance at cp\n"
    append d ".include \"$header\"\n.include \"$netlist\"\n"
    append d "vdd vdd 0 {vdd}\nvcp cp 0 dc $vcp ac 1\n"
    append d "xlpf cp vctrl 0 $f vdd 0 lpf\n"
    # The operating point from a guess near it: from all nodes at 0 V the first Newton step meets a
    # singular matrix at the thermal node of the idle hold header (docs/failures/noise-op-thermal-node.md).
    append d ".nodeset v(vctrl)=$vcp v(xlpf.nz)=$vcp v(xlpf.nf)=$vcp v(xlpf.pu)=$vcp v(xlpf.pd)=$vcp"
    append d " v(xlpf.holdb)=$vdd v(xlpf.fastb)=[expr {$state ? 0 : $vdd}]\n"
    append d ".control\nac lin 1 10k 10k\nlet rez = real(-1 / i(vcp))\nlet imz = imag(-1 / i(vcp))\n"
    append d "print rez imz\n.endc\n.end\n"
    return $d
}

# The real part of the impedance that an AC log printed (`rez = VALUE`).
proc fastlock::rez_of_log {log} {
    if {![regexp -line -nocase {^\s*rez\s*=\s*(\S+)\s*$} $log -> v] || ![string is double -strict $v]} {
        return -code error "fastlock: the log holds no impedance (rez)"
    }
    return $v
}

# Runs both decks in DIR; returns a dict: r1_on, r1_off (ohm), rez_on, rez_off, cpu_s.
proc fastlock::measure {header netlist dir vcp c1 c2 c3 r2} {
    file mkdir $dir
    set out [dict create cpu_s 0.0]
    set vdd [deck::header_vdd $header]
    foreach state {1 0} tag {on off} {
        set name fastlock_$tag.sp
        deck::spit [file join $dir $name] [deck_text $header $netlist $vcp $state $vdd]
        set log [deck::ngspice $dir $name]
        set rez [rez_of_log $log]
        dict set out rez_$tag $rez
        dict set out r1_$tag [r1_from_rez $rez $c1 $c2 $c3 $r2]
        dict set out cpu_s [expr {[dict get $out cpu_s] + [deck::cpu_seconds $name]}]
    }
    return $out
}
