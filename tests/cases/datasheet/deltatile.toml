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

# The configuration's own bandwidth rows over the crossings of the supply's and the temperature's
# ends, which the datasheet's supply line reads (its least, its greatest).
[[spec]]
name = "bw_low_range"
figure = "model.bw_min_mhz"
min = 3
unit = "MHz"
about = "Bandwidth, least, at each crossing"
at = {vdd = [0.665, 0.735], temp = [-40, 125]}

[[spec]]
name = "bw_high_range"
figure = "model.bw_max_mhz"
max = 8
unit = "MHz"
about = "Bandwidth, greatest, at each crossing"
at = {vdd = [0.665, 0.735], temp = [-40, 125]}

[[spec]]
name = "peaking_range"
figure = "model.peaking_db"
max = 2
unit = "dB"
about = "Peaking, greatest, at each crossing"
at = {vdd = [0.665, 0.735], temp = [-40, 125]}

[[spec]]
name = "settle_hops"
figure = "model.settle_hops_ns"
max = 1000
unit = "ns"
about = "Every 5 % hop within one band settles to 100 ppm"
