# Threshold mismatch for the duty bench (benches/duty.tcl): a seeded normal draw that repeats, and
# a deck writer that gives every transistor instance of a deck its own `delvtrand` from it.
#
# The draw. mismatch::rng SEED starts a generator: splitmix64 (a 64-bit counter through a fixed
# mixing function) for uniform numbers in (0, 1), and the Box-Muller transform for the normal law;
# each call of mismatch::normal takes two uniforms and returns one value of N(0, 1). The sequence
# depends on the seed alone (plain integer arithmetic in Tcl, no library generator), so a seed's
# draw is the same on every machine and in every run. Tests: tests/test_duty.tcl.
#
# The instances. The kit's FinFET model takes a threshold offset per instance as the instance
# parameter delvtrand (volts). In a hierarchical deck every instance of a subcircuit shares its
# definition, so mismatch::unique_deck writes one copy of each subcircuit for each place it is used
# (copy name SUBCKT__PATH, PATH the instance names from the top joined by '_'), and appends
# `delvtrand=V` to each transistor (N) line of those copies, V = sigma x N(0, 1). The draws are
# taken in the order of the deck's text (top instance by instance, depth first), so a seed gives
# each instance, by its path, the same offset whatever the run. Node names stay hierarchical
# (v(xvco.xs1.ps) still names the first stage's source node).

namespace eval mismatch {
    variable mask64 0xFFFFFFFFFFFFFFFF
}

# A generator state for SEED (a non-negative integer).
proc mismatch::rng {seed} {
    if {![string is entier -strict $seed] || $seed < 0} {
        return -code error "mismatch: the seed must be a non-negative integer, not '$seed'"
    }
    return [dict create state [expr {$seed & $::mismatch::mask64}]]
}

# The next 64-bit output of the generator in the variable named VAR (splitmix64).
proc mismatch::next64 {var} {
    upvar 1 $var gen
    variable mask64
    set s [expr {([dict get $gen state] + 0x9E3779B97F4A7C15) & $mask64}]
    dict set gen state $s
    set z $s
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask64}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask64}]
    return [expr {$z ^ ($z >> 31)}]
}

# The next uniform number in (0, 1) from the generator in the variable named VAR: the top 53 bits
# of next64, offset by half a step, so never 0 and never 1.
proc mismatch::uniform {var} {
    upvar 1 $var gen
    return [expr {(([mismatch::next64 gen] >> 11) + 0.5) / 9007199254740992.0}]
}

# The next value of N(0, 1) from the generator in the variable named VAR (Box-Muller, cosine branch).
proc mismatch::normal {var} {
    upvar 1 $var gen
    set u1 [mismatch::uniform gen]
    set u2 [mismatch::uniform gen]
    return [expr {sqrt(-2.0 * log($u1)) * cos(6.283185307179586 * $u2)}]
}

# SPICE text as logical lines: '+' continuations joined, comments and blank lines dropped.
proc mismatch::lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} { continue }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $out] == 0} { return -code error "mismatch: a continuation line opens the text: '$trimmed'" }
            lset out end "[lindex $out end] [string range $trimmed 1 end]"
            continue
        }
        lappend out $trimmed
    }
    return $out
}

# The subcircuits in TEXTS (a list of SPICE texts): a dict, lower-case name -> {header body}, with
# header the .subckt line and body its logical lines. Fails on a nested, unclosed or repeated one.
proc mismatch::subckts {texts} {
    set defs [dict create]
    foreach text $texts {
        set current ""
        foreach line [mismatch::lines $text] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$current ne ""} { return -code error "mismatch: .subckt [lindex $words 1] inside $current" }
                set current [string tolower [lindex $words 1]]
                if {[dict exists $defs $current]} { return -code error "mismatch: .subckt $current is defined twice" }
                dict set defs $current [list $line {}]
                set body {}
                continue
            }
            if {$first eq ".ends"} {
                if {$current eq ""} { return -code error "mismatch: .ends with no .subckt" }
                dict set defs $current [list [lindex [dict get $defs $current] 0] $body]
                set current ""
                continue
            }
            if {$current ne ""} { lappend body $line }
        }
        if {$current ne ""} { return -code error "mismatch: .subckt $current has no .ends" }
    }
    return $defs
}

# The subcircuit an instance line (X...) names: its last word that is no parameter.
proc mismatch::instance_of {words} {
    set name ""
    foreach word [lrange $words 1 end] { if {[string first = $word] < 0} { set name $word } }
    if {$name eq ""} { return -code error "mismatch: the instance line '[join $words]' names no subcircuit" }
    return $name
}

# Rewrites LINES (the top level of a deck, or a subcircuit's body at PATH) with every X instance
# pointing at its own copy and every N line given its offset; the copies are appended to the
# variable named COPIES, and {path delvtrand} pairs to the variable named DRAWN.
proc mismatch::rewrite {defs lines path sigma genvar copiesvar drawnvar depth} {
    upvar 1 $genvar gen $copiesvar copies $drawnvar drawn
    if {$depth > 20} { return -code error "mismatch: subcircuits nest deeper than 20 at $path" }
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        set name [string tolower [lindex $words 0]]
        set here [expr {$path eq "" ? $name : "${path}_$name"}]
        if {$kind eq "n"} {
            if {[regexp -nocase {\mdelvtrand\s*=} $line]} { return -code error "mismatch: $here already has a delvtrand" }
            # (+ 0.0 turns a negative zero, at sigma 0, into 0.)
            set v [expr {$sigma * [mismatch::normal gen] + 0.0}]
            lappend drawn [list $here $v]
            lappend out "$line delvtrand=[format %.6e $v]"
        } elseif {$kind eq "x"} {
            set sub [string tolower [mismatch::instance_of $words]]
            if {![dict exists $defs $sub]} { return -code error "mismatch: no .subckt $sub for $here" }
            lassign [dict get $defs $sub] header body
            set copy "${sub}__$here"
            set inner [mismatch::rewrite $defs $body $here $sigma gen copies drawn [expr {$depth + 1}]]
            set hwords [regexp -all -inline {\S+} $header]
            lappend copies [join [concat [list .subckt $copy] [lrange $hwords 2 end]]] {*}$inner ".ends $copy"
            # The instance line with its subcircuit's name replaced (the last non-parameter word).
            set idx -1
            for {set i 1} {$i < [llength $words]} {incr i} {
                if {[string first = [lindex $words $i]] < 0} { set idx $i }
            }
            lappend out [join [lreplace $words $idx $idx $copy]]
        } else {
            lappend out $line
        }
    }
    return $out
}

# The circuit text of a deck whose every transistor instance has its own offset.
#   texts   list of SPICE texts holding the subcircuits (the leaf netlist and the SPICE levels)
#   top     the deck's circuit lines (sources, instances, loads), one text
#   sigma   the offsets' standard deviation, volts
#   seed    the draw's seed
# Returns a dict: text (the subcircuit copies, then the rewritten top lines) and drawn (a list of
# {path delvtrand}, in draw order). Fails when an instance names a missing subcircuit or a
# transistor already carries an offset.
proc mismatch::unique_deck {texts top sigma seed} {
    if {![string is double -strict $sigma] || $sigma < 0} { return -code error "mismatch: sigma must be a voltage of 0 or more, not '$sigma'" }
    set defs [mismatch::subckts $texts]
    set gen [mismatch::rng $seed]
    set copies {}
    set drawn {}
    set lines [mismatch::rewrite $defs [mismatch::lines $top] "" $sigma gen copies drawn 0]
    return [dict create text "[join $copies \n]\n[join $lines \n]\n" drawn $drawn]
}
