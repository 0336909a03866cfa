# Helpers shared by the command benches: the signoff environment, running ngspice on a deck in
# the run folder and judging its log, and counting the transistors a deck instantiates.
# Every failure raises an error; a bench catches none of them, so signoff sees the exit code.

namespace eval deck {}

# The value of an environment variable that signoff sets for a command bench.
proc deck::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "the environment has no $name: run this bench through signoff or make"
    }
    return $::env($name)
}

proc deck::slurp {path} {
    if {![file readable $path]} { return -code error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc deck::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs `ngspice -b` on DECK (a file in DIR) and returns the log's text. Fails on a non-zero exit,
# on any line that ngspice prints for an error, and when the log lacks the end of the analysis: an
# aborted ASAP7 run can exit with code 0. The run's processor time (user and system) is kept in
# deck::cpu(DECK), from bash's `time`.
proc deck::ngspice {dir deckname {logname ""}} {
    return [deck::ngspice_wait [deck::ngspice_start $dir $deckname $logname]]
}

# deck::ngspice in two halves, so that independent decks can run at once: ngspice_start starts
# `ngspice -b` on DECK in DIR and returns at once with a handle; ngspice_wait waits for that run
# to end and judges it as deck::ngspice does (the same errors, the log's text, deck::cpu(DECK)).
#
# A bench takes one of signoff's slots, one core; a run that it starts beside its own (the second
# and later decks of deck::ngspice_all, die::batch's, a process started beside the bench's own
# work) runs deck::side_nice above the bench's own niceness (`nice -n` adds to it: 15 in the model
# and step benches, which run at 5), so that the benches of one process each (the loop, the power)
# keep their cores while the machine is full and the side runs take what is left. NICE is that
# increment, 0 for the bench's own run.
set ::deck::side_nice 10
proc deck::ngspice_start {dir deckname {logname ""} {nice 0}} {
    if {$logname eq ""} { set logname [file rootname $deckname].log }
    if {![string is integer -strict $nice] || $nice < 0 || $nice > 19} { return -code error "deck::ngspice_start: a niceness of 0 to 19, not '$nice'" }
    set timing [file rootname $deckname].cpu
    foreach f [list $logname $timing] { file delete -force [file join $dir $f] }
    set run [expr {$nice > 0 ? "nice -n $nice ngspice" : "ngspice"}]
    set script "cd '$dir' && TIMEFORMAT='%3U %3S'; { time $run -b '$deckname' > '$logname' 2>&1 ; } 2> '$timing'"
    set chan [open |[list bash -c $script 2>@1] r]
    return [list $chan $dir $deckname $logname $timing]
}

proc deck::ngspice_wait {handle} {
    lassign $handle chan dir deckname logname timing
    # close waits for the run; a non-zero exit raises an error with what the run printed
    set failed [catch {read $chan; close $chan} said]
    set log [file join $dir $logname]
    set text [expr {[file readable $log] ? [deck::slurp $log] : ""}]
    if {$failed} {
        return -code error "ngspice failed on [file join $dir $deckname]: [deck::first_error $text $said]"
    }
    set bad [deck::first_error $text ""]
    if {$bad ne ""} { return -code error "ngspice reported on [file join $dir $deckname]: $bad" }
    if {![regexp {Total analysis time|No. of Data Rows} $text]} {
        return -code error "the log of [file join $dir $deckname] shows no finished analysis"
    }
    set ::deck::cpu($deckname) [deck::cpu_file [file join $dir $timing]]
    return $text
}

# Runs the decks DECKNAMES (files in DIR) at once, one ngspice each (the first at the bench's own
# priority, the others at deck::side_nice), and returns their logs in that order once every one
# has ended. Each is judged as deck::ngspice judges it; when any
# fails, the first failure in DECKNAMES' order is raised, after all have ended.
proc deck::ngspice_all {dir decknames} {
    set handles {}
    foreach name $decknames {
        lappend handles [deck::ngspice_start $dir $name "" [expr {[llength $handles] ? $::deck::side_nice : 0}]]
    }
    set logs {}
    set err ""
    foreach h $handles {
        if {[catch {deck::ngspice_wait $h} text]} {
            if {$err eq ""} { set err $text }
        } else {
            lappend logs $text
        }
    }
    if {$err ne ""} { return -code error $err }
    return $logs
}

# Side processes that a bench starts with `open |` (deck::side_open) and must not outlive it:
# deck::side_close reads one to its end and closes it (its exit judged by the caller), and
# deck::side_end ends every one still open, with every process under it (a Tcl or Python run
# and the ngspice runs that it started), as a failing bench exits.
set ::deck::side {}
proc deck::side_open {cmd} {
    set chan [open |$cmd r]
    lappend ::deck::side $chan
    return $chan
}

# Reads CHAN to its end and closes it: returns {failed output error} (failed 1 on a non-zero exit).
proc deck::side_close {chan} {
    set ::deck::side [lsearch -all -inline -not -exact $::deck::side $chan]
    set out ""
    catch {set out [read $chan]}
    set failed [catch {close $chan} err]
    return [list $failed $out $err]
}

# The processes under PID (its children, theirs, ...), from /proc.
proc deck::descendants {pid} {
    set kids [dict create]
    foreach stat [glob -nocomplain /proc/\[0-9\]*/stat] {
        if {[catch {deck::slurp $stat} text]} { continue }
        # after the command's name in parentheses: the state, then the parent's pid
        set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
        dict lappend kids [lindex $fields 1] [lindex [file split $stat] 2]
    }
    set out {}
    set todo [list $pid]
    while {[llength $todo]} {
        set todo [lassign $todo p]
        if {[dict exists $kids $p]} {
            foreach k [dict get $kids $p] { lappend out $k; lappend todo $k }
        }
    }
    return $out
}

proc deck::side_end {} {
    foreach chan $::deck::side {
        if {[catch {pid $chan} pids]} { continue }
        set all {}
        foreach p $pids { lappend all $p {*}[deck::descendants $p] }
        if {[llength $all]} { catch {exec kill {*}$all} }
    }
    set ::deck::side {}
}

# The whole bench's own cost, for CI's account of where its time goes: the processor time of this
# process and of every child it has waited for (ngspice, Python, Icarus, the flow: the fields
# utime, stime, cutime and cstime of /proc/self/stat, in clock ticks of 1/100 s), and the wall time
# since T0_MS (clock milliseconds at the bench's start). Returns two lines, "bench_cpu_s = X" and
# "bench_wall_s = Y". STAT is the text of a stat file (by default this process's own), for tests.
proc deck::bench_cost {t0_ms {stat ""}} {
    if {$stat eq ""} { set stat [deck::slurp /proc/[pid]/stat] }
    # the command's name, in parentheses, may hold spaces: the fields start after its last ')'
    set close [string last ")" $stat]
    if {$close < 0} { return -code error "unreadable process status: no command name" }
    set fields [regexp -all -inline {\S+} [string range $stat [expr {$close + 1}] end]]
    # after the name: state (field 3 of stat(5)), ... utime is field 14, so index 11 here
    if {[llength $fields] < 15} { return -code error "unreadable process status: [llength $fields] fields after the name" }
    set ticks 0
    foreach i {11 12 13 14} {
        set v [lindex $fields $i]
        if {![string is wide -strict $v] || $v < 0} { return -code error "unreadable process status: field [expr {$i + 3}] is '$v'" }
        incr ticks $v
    }
    if {![string is wide -strict $t0_ms] || $t0_ms > [clock milliseconds]} { return -code error "bench_cost: the start '$t0_ms' is not a past time in milliseconds" }
    return [format "bench_cpu_s = %.1f\nbench_wall_s = %.1f" [expr {$ticks / 100.0}] [expr {([clock milliseconds] - $t0_ms) / 1000.0}]]
}

# The processor time (user + system, s) in a file that bash's `time` wrote as "USER SYSTEM".
proc deck::cpu_file {path} {
    if {![regexp {^\s*([0-9.]+)\s+([0-9.]+)\s*$} [deck::slurp $path] -> user system]} {
        return -code error "unreadable processor time in $path"
    }
    return [expr {$user + $system}]
}

# The first line of a log that makes its results worthless, or "". A 'singular matrix' warning
# is such a line unless the operating point's stepping completes after it: ngspice warns of a
# singular matrix at a step of its gmin or source stepping, cuts the step and goes on, and ends a
# stepping that reached its point with a note ('Note: Source stepping completed', 'Note: Dynamic
# gmin stepping completed', 'True gmin ...', 'spice3 gmin ...', or 'Note: Transient op finished
# successfully'; ngspice-45's messages). A singular matrix that no such note follows (in the
# transient, or in a stepping that failed) stays fatal, and so does any other error line met
# while one is pending.
proc deck::first_error {text fallback} {
    set pending ""
    foreach line [split $text \n] {
        if {[regexp -nocase {singular matrix} $line]} {
            if {$pending eq ""} { set pending [string trim $line] }
            continue
        }
        if {[regexp -nocase {^\s*Note:\s*((dynamic |true |spice3 )?gmin|source) stepping completed|^\s*Note:\s*Transient op finished successfully} $line]} {
            set pending ""
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|unable to open|undefined parameter|too (few|many) parameters|could not find} $line]} {
            return [expr {$pending ne "" ? $pending : [string trim $line]}]
        }
    }
    if {$pending ne ""} { return $pending }
    return $fallback
}

# Transistor count of a whole deck: the N (OSDI FinFET) elements of the top level plus those of
# every subcircuit instance, recursively. TEXTS is a list of SPICE texts (netlists and deck).
proc deck::count_devices {texts} {
    set subckts {}
    set top {}
    foreach text $texts {
        set current ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string match {[*+]*} $line]} { continue }
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[lindex $words 0] eq ".subckt"} {
                set current [lindex $words 1]
                dict set subckts $current {}
                continue
            }
            if {[lindex $words 0] eq ".ends"} { set current ""; continue }
            if {[string index $line 0] eq "."} { continue }
            set kind [string index [lindex $words 0] 0]
            if {$kind ni {n x}} { continue }
            set entry [list $kind $words]
            if {$current eq ""} { lappend top $entry } else { dict lappend subckts $current $entry }
        }
    }
    set total 0
    foreach entry $top { incr total [deck::weight $subckts $entry 0] }
    return $total
}

proc deck::weight {subckts entry depth} {
    lassign $entry kind words
    if {$depth > 20} { return -code error "subcircuits nest deeper than 20: a loop?" }
    if {$kind eq "n"} { return 1 }
    # An instance: its subcircuit is the last word that is no parameter.
    set name ""
    foreach word [lrange $words 1 end] { if {![string match *=* $word]} { set name $word } }
    if {![dict exists $subckts $name]} { return -code error "no .subckt $name for an instance" }
    set sum 0
    foreach inner [dict get $subckts $name] { incr sum [deck::weight $subckts $inner [expr {$depth + 1}]] }
    return $sum
}

# The inner nodes of the .subckt NAME in the netlist at PATH: every node of its devices (N or M,
# the first four words after the name) and of its R and C, but its ports, in order of first use.
# Fails when the netlist has no such .subckt or no .ends after it. (Tcl's regexp takes the
# greediness of its first quantifier for the whole expression, so the body is cut out by index,
# from the .subckt line to the next .ends.)
proc deck::inner_nodes {path name} {
    set text "\n[string tolower [deck::slurp $path]]"
    set pattern [format {\n\.subckt\s+%s\s+[^\n]*} [string tolower $name]]
    if {![regexp -indices $pattern $text head]} { return -code error "no .subckt $name in $path" }
    set from [lindex $head 1]
    set to [string first "\n.ends" $text $from]
    if {$to < 0} { return -code error "the .subckt $name in $path has no .ends" }
    set ports [lrange [regexp -all -inline {\S+} [string range $text {*}$head]] 2 end]
    set nodes {}
    foreach line [split [string range $text $from $to] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $words 0] 0] {
            {[nm]} { set these [lrange $words 1 4] }
            {[rc]} { set these [lrange $words 1 2] }
            default { continue }
        }
        foreach node $these {
            if {[lsearch -exact $ports $node] < 0 && [lsearch -exact $nodes $node] < 0} { lappend nodes $node }
        }
    }
    return $nodes
}

# The supply of the corner, from the header's `.param vdd=` line.
proc deck::header_vdd {path} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} [deck::slurp $path] -> vdd]} {
        return -code error "the header $path sets no .param vdd"
    }
    return $vdd
}

# The temperature of the corner, from the header's `.temp` line.
proc deck::header_temp {path} {
    if {![regexp -line {^\.temp\s+([0-9.eE+-]+)\s*$} [deck::slurp $path] -> temp] || ![string is double -strict $temp]} {
        return -code error "the header $path sets no .temp"
    }
    return $temp
}

# The value of a measure NAME in an ngspice log (`name = value`); fails when it is missing or failed.
proc deck::measured {log name} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        return -code error "the log has no value for $name"
    }
    return $value
}

# The processor time of the last run of DECK, in seconds.
proc deck::cpu_seconds {deckname} {
    if {![info exists ::deck::cpu($deckname)]} { return -code error "no processor time was kept for $deckname" }
    return $::deck::cpu($deckname)
}

# The value of a sampled waveform at time T, linearly interpolated between its two neighbouring
# points. TIMES must rise; T outside them is an error.
proc deck::sample_at {times values t} {
    set n [llength $times]
    if {$n != [llength $values] || $n < 2} { return -code error "sample_at needs two equal lists of two or more points" }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { return -code error "time $t lies outside the waveform" }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}
