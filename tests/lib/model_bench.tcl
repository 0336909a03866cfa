# The setup shared by the tests of the model bench's block measurements (tests/test_model_blocks.tcl,
# tests/test_die.tcl): tcltest and its test command; the bench libraries (benches/lib/deck.tcl,
# benches/lib/measure.tcl) and the blocks they test (benches/model/charge.tcl,
# benches/model/mismatch.tcl), found from this file's own place; and near, the comparison within a
# tolerance that the tests' results list. A test file that needs more (benches/model/die.tcl)
# sources it after this one.
#
# No tests here; tests/run.tcl runs only tests/test_*.tcl. A test file sources it, e.g.
#     source [file join [file dirname [file normalize [info script]]] lib model_bench.tcl]

package require tcltest 2
namespace import ::tcltest::test

foreach model_bench_file {{benches lib deck.tcl} {benches lib measure.tcl} {benches model charge.tcl} {benches model mismatch.tcl}} {
    source [file join [file dirname [file normalize [info script]]] .. .. {*}$model_bench_file]
}
unset model_bench_file

# 1 when A and B lie within TOL of each other; otherwise what was got and expected (a test's
# result then differs from the 1 it expects, and says why).
proc near {a b tol} {
    if {abs($a - $b) <= $tol} { return 1 }
    return "got $a, expected $b within $tol"
}
