# Tests of scripts/corners.tcl corner_own_point, which tells the model bench whether it runs at a
# corner's own supply and temperature or at a crossing of the supply's and the temperature's ends
# (benches/model.tcl: the crossing measures the bandwidth rows' figures alone).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts corners.tcl]

test own-1 {each corner's own point} -body {
    list [corner_own_point tt 0.7 25] [corner_own_point ss 0.665 125] [corner_own_point ff 0.735 -40.0]
} -result {1 1 1}
test own-2 {a crossing is not the corner's own point, in either of its two values} -body {
    list [corner_own_point tt 0.665 25] [corner_own_point tt 0.7 125] [corner_own_point ss 0.665 -40] \
        [corner_own_point ff 0.665 -40] [corner_own_point ss 0.735 125] [corner_own_point ff -40 0.735]
} -result {0 0 0 0 0 0}
test own-3 {a corner that does not exist fails} -body { corner_own_point nokit 0.7 25 } \
    -returnCodes error -match glob -result {*no corner 'nokit'*}
test own-4 {a value that is not a number fails} -body { corner_own_point tt 0.7 hot } \
    -returnCodes error -match glob -result {*temp 'hot' is not a number*}
cleanupTests
