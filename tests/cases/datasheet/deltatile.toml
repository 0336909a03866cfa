# A small configuration for the datasheet's tests: its name (the file's, deltatile) and its benches;
# the datasheet reads the rows and corners from the limits file.
include = "tests/cases/datasheet/deltatile.limits.toml"

[models]
no_liberty = "a test case of the datasheet"

[[bench]]
name = "ring"
command = "true"

[[bench]]
name = "loop"
command = "true"

[[bench]]
name = "power"
command = "true"

[[bench]]
name = "step"
command = "true"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "the logic runs in Icarus"

[[bench]]
name = "flow"
command = "true"
no_corners = "the flow times its own corners"
