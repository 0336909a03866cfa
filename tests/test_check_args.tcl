# Tests of the make targets' argument check (scripts/check_args.tcl): good corners and channels
# pass; an unknown corner, a channel out of 12 to 24 or not written as N+F fails with exit 2 and a
# message. Run: tclsh tests/test_check_args.tcl
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts check_args.tcl]

# Exit code and message of one check.
proc check {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} out options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        return [list $status $out]
    }
    return [list 0 $out]
}

test args-1 {the typical corner and the rows' channel pass} -body { check corner tt frac 16.125 } -result {0 {}}
test args-2 {slow and fast corners pass} -body { list [lindex [check corner ss] 0] [lindex [check corner ff] 0] } -result {0 0}
test args-3 {the ends of the channel range pass} -body { list [lindex [check corner tt frac 12] 0] [lindex [check corner tt frac 24.5] 0] } -result {0 0}
test args-4 {a corner that does not exist fails} -body { check corner nokit } -match glob -result {2 *no corner 'nokit'*}
test args-5 {a channel below 12 fails} -body { check corner tt frac 11.875 } -match glob -result {2 *must be 12 to 24*}
test args-6 {a channel above 24 fails} -body { check corner tt frac 25 } -match glob -result {2 *must be 12 to 24*}
test args-7 {a word fails} -body { check corner tt frac sixteen } -match glob -result {2 *is not a number*}
test args-8 {hex, exponent, Inf and NaN fail as not N+F} -body {
    lmap f {0x10 1.6125e1 Inf NaN {16.125 }} { lindex [check corner tt frac $f] 0 }
} -result {2 2 2 2 2}
test args-9 {an unknown key fails} -body { check cornr tt } -match glob -result {2 *unknown argument*}
test args-10 {no argument fails with the usage} -body { check } -match glob -result {2 *usage*}
test args-11 {make model with a corner that does not exist stops before any build or simulation} -body {
    set root [file dirname [file dirname $::script]]
    set code [catch {exec make --no-print-directory -C $root model CORNER=nokit 2>@1} out]
    list $code [string match "*no corner 'nokit'*" $out] [string match "*signoff sim*" $out]
} -result {1 1 0}

cleanupTests
