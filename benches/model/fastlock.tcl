# fastlock.tcl: the lpf cell's R1 with the fast-lock switch on and off, for the model bench
# (benches/model.tcl, step 6). The switch is a transmission gate whose resistance depends on the
# corner and on the voltage across its channel, so R1 with the switch on is measured on the cell
# itself rather than read from the netlist.
#
# The deck: the lpf cell of $SIGNOFF_NETLIST under $SIGNOFF_HEADER, hold = 0, fast = vdd (on) or 0
# (off), cp driven by a DC source at the control voltage VCP with an AC amplitude of 1 V; one AC
# point at 1 MHz. The admittance at cp is Y = Y1 + jwC2 + Y3, with Y1 = 1 / (R1 + 1/jwC1) the
# branch of R1 and Y3 = 1 / (R2 + 1/jwC3); with C2, C3 and R2 from the netlist at the corner,
# Y1 = Y - jwC2 - Y3 exactly, and R1 = Re(1 / Y1), whatever C1 is. At 1 MHz the R1 branch carries
# a large share of Y for any filter of this shape (with C1 200 pF its reactance is 796 ohm against
# R1's 1.5 kohm; with C1 and C2 drawn with each other's values, 15.3 kohm against C2's 796 ohm), so the
# switches' leakage (a few GOhm) and the nodes' junction and wire capacitances (tens of fF, 1e-7 S)
# move R1 by well under 1 %. (An earlier form read R1 from Re Z at 10 kHz to first order, which
# holds only while C1 dominates: with C1 and C2 swapped it read 3297 ohm for 965.) The off value
# checks the measurement against the netlist's R1.

namespace eval fastlock {}

# R1 from the admittance at cp, YR + j YI (siemens) at angular frequency W, and C2, C3, R2 (the
# formula above). Fails on inputs that are not numbers, on W, C2 not positive, C3 or R2 negative,
# and on an admittance that leaves no positive R1.
proc fastlock::r1_from_y {yr yi w c2 c3 r2} {
    foreach {name v} [list "Re Y" $yr "Im Y" $yi] {
        if {![string is double -strict $v]} { return -code error "fastlock: $name must be a number, not '$v'" }
    }
    foreach {name v} [list w $w C2 $c2] {
        if {![string is double -strict $v] || !($v > 0)} { return -code error "fastlock: $name must be a positive number, not '$v'" }
    }
    foreach {name v} [list C3 $c3 R2 $r2] {
        if {![string is double -strict $v] || $v < 0} { return -code error "fastlock: $name must be a number of 0 or more, not '$v'" }
    }
    # Y1 = Y - jwC2 - Y3
    set g [expr {double($yr)}]
    set b [expr {$yi - $w * $c2}]
    if {$c3 > 0} {
        set a3 [expr {double($r2)}]; set x3 [expr {-1.0 / ($w * $c3)}]
        set d3 [expr {$a3 * $a3 + $x3 * $x3}]
        set g [expr {$g - $a3 / $d3}]
        set b [expr {$b + $x3 / $d3}]
    }
    set d [expr {$g * $g + $b * $b}]
    if {!($d > 0)} { return -code error "fastlock: the admittance Y = $yr + j$yi leaves nothing for R1's branch" }
    set r1 [expr {$g / $d}]
    if {!($r1 > 0)} { return -code error "fastlock: the admittance Y = $yr + j$yi gives no positive R1" }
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
    append d ".control\nac lin 1 1meg 1meg\nlet yr = real(-i(vcp))\nlet yi = imag(-i(vcp))\n"
    append d "print yr yi\n.endc\n.end\n"
    return $d
}

# The admittance at cp that an AC log printed (`yr = VALUE`, `yi = VALUE`): a list {yr yi}.
proc fastlock::y_of_log {log} {
    set out {}
    foreach name {yr yi} {
        if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> v] || ![string is double -strict $v]} {
            return -code error "fastlock: the log holds no admittance ($name)"
        }
        lappend out $v
    }
    return $out
}

# Runs both decks in DIR; returns a dict: r1_on, r1_off (ohm), y_on, y_off ({re im}, S), cpu_s.
proc fastlock::measure {header netlist dir vcp c2 c3 r2} {
    file mkdir $dir
    set out [dict create cpu_s 0.0]
    set vdd [deck::header_vdd $header]
    set w [expr {2.0 * acos(-1) * 1e6}]
    foreach state {1 0} tag {on off} {
        set name fastlock_$tag.sp
        deck::spit [file join $dir $name] [deck_text $header $netlist $vcp $state $vdd]
        set log [deck::ngspice $dir $name]
        lassign [y_of_log $log] yr yi
        dict set out y_$tag [list $yr $yi]
        dict set out r1_$tag [r1_from_y $yr $yi $w $c2 $c3 $r2]
        dict set out cpu_s [expr {[dict get $out cpu_s] + [deck::cpu_seconds $name]}]
    }
    return $out
}
