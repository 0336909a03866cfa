# A small configuration for the tests of scripts/wireload.tcl (tests/test_wireload.tcl): two
# transistor benches that print figures, one that fails, one that prints nothing, and a bench
# without cells, which the sweep leaves out. Its commands are never run (the tests put a stand-in
# for signoff on PATH that answers by the bench's name).
include = "tests/cases/wireload/sweep.limits.toml"

[[bench]]
name = "ring"
command = "true"
cell = ["vco_stage"]

[[bench]]
name = "broken"
command = "true"
cell = ["vco_stage"]

[[bench]]
name = "quiet"
command = "true"
cell = ["vco_stage"]

[[bench]]
name = "logic"
command = "true"
no_corners = "no transistor corner"
