# Limits for tests/cases/wireload/sweep.toml: two corners, rows with and without `at` points and
# corner lists, a row of a bench with no cells and one of a bench that is not there.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {wire_c = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {wire_c = 0.15e-15}

[[spec]]
name = "range_low"
figure = "ring.f_low_ghz"
max = 3.0
at = {temp = [-40, 125]}

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 6.0
at = {temp = [-40, 125]}

[[spec]]
name = "broken_row"
figure = "broken.x"
max = 1
corners = ["tt"]
reason = "one corner"

[[spec]]
name = "quiet_row"
figure = "quiet.y"
max = 1

[[spec]]
name = "logic_row"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no corner"

[[spec]]
name = "flow_row"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "not built"
