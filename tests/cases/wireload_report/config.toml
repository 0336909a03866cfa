# A small configuration for the wire-load report's tests: the benches only (the report reads the
# rows and corners from the limits file); ring, loop, power and model name cells, logic none, and
# there is no flow bench.
include = "tests/cases/wireload_report/limits.toml"

[[bench]]
name = "ring"
command = "true"
cell = ["vco_stage"]

[[bench]]
name = "loop"
command = "true"
cell = ["vco_stage"]

[[bench]]
name = "power"
command = "true"
cell = ["vco_stage"]

[[bench]]
name = "model"
command = "true"
cell = ["vco_stage"]

[[bench]]
name = "logic"
command = "true"
no_corners = "the logic runs in Icarus"
