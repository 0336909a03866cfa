# Helpers shared by the tests to read and write files and to prepare and damage a copy of a test
# case: slurp and spit read and write a whole file; rename_logs gives a copied run folder its log
# files' names; edit, edit_line, drop_lines and drop_lines_re change a copy in place, and each
# raises an error (so the test is void, not passed) when what it is told to change is not there.
# Files are read and written with Tcl's default encoding and line endings, and written with
# nothing added at the end.
#
# No tests here; tests/run.tcl runs only tests/test_*.tcl. A test file sources it, e.g.
#     source [file join [file dirname [info script]] lib edits.tcl]

# The whole text of PATH.
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Write TEXT to PATH, as it is (no newline added), replacing what was there.
proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Rename every command.txt below DIR (DIR itself included) to command.log. A case keeps each
# bench's printed output as command.txt (the project commits no log files); signoff names it
# command.log, and so does a copy of the case.
proc rename_logs {dir} {
    foreach f [glob -nocomplain -directory $dir -type f command.txt] { file rename $f [file join $dir command.log] }
    foreach d [glob -nocomplain -directory $dir -type d *] { rename_logs $d }
}

# Replace every FROM by TO in PATH; an error when FROM is not there.
proc edit {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} { error "'$from' is not in $path" }
    spit $path [string map [list $from $to] $text]
}

# Replace every FROM by TO in the one line of PATH that holds PATTERN (a glob pattern matched
# anywhere in the line); an error unless exactly one line holds PATTERN and FROM is in it.
proc edit_line {path pattern from to} {
    set lines [split [slurp $path] \n]
    set i [lsearch -all -glob $lines *$pattern*]
    if {[llength $i] != 1} { error "[llength $i] lines of $path hold '$pattern'" }
    set line [lindex $lines $i]
    if {[string first $from $line] < 0} { error "'$from' is not in the line of '$pattern'" }
    lset lines $i [string map [list $from $to] $line]
    spit $path [join $lines \n]
}

# Drop the lines of PATH that hold PATTERN (a glob pattern matched anywhere in the line); an
# error unless at least one does.
proc drop_lines {path pattern} {
    set lines [split [slurp $path] \n]
    set kept [lsearch -all -inline -not -glob $lines *$pattern*]
    if {[llength $kept] == [llength $lines]} { error "no line of $path holds '$pattern'" }
    spit $path [join $kept \n]
}

# Drop the lines of PATH that match the regular expression RE; an error unless at least one
# does.
proc drop_lines_re {path re} {
    set lines [split [slurp $path] \n]
    set kept [lsearch -all -inline -not -regexp $lines $re]
    if {[llength $kept] == [llength $lines]} { error "no line of $path matches '$re'" }
    spit $path [join $kept \n]
}
