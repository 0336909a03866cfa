# A small limits file for the wire-load report's tests: two corners, max rows, min rows, rows at
# an `at` point, a stretch row, and rows of a bench without cells and of a bench not built.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {rfac = 1.0, cfac = 1.0, wire_c = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rfac = 1.2, cfac = 1.2, wire_c = 0.15e-15}

[[spec]]
name = "range_low"
figure = "ring.f_low_ghz"
max = 3.0
unit = "GHz"
about = "Lowest output frequency"
at = {temp = [-40, 125]}

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 6.0
unit = "GHz"
about = "Highest output frequency"
at = {temp = [-40, 125]}

[[spec]]
name = "lock_tt"
figure = "loop.lock_ppm"
max = 20
unit = "ppm"
about = "Lock at the typical corner"
at = {frac = 16.125}
corners = ["tt"]
reason = "the typical corner"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 30
unit = "mW"
about = "Supply power"
at = {frac = 24.0}
corners = ["tt"]
reason = "the typical corner"

[[spec]]
name = "bw_low"
figure = "model.bw_min_mhz"
min = 3
unit = "MHz"
about = "Least bandwidth"

[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 2
unit = "dB"
about = "Peaking"

[[spec]]
name = "qn_suppression"
figure = "model.qn_suppression_db"
min = 20
unit = "dB"
about = "Quantization noise suppression"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Failed checks of the logic bench"
corners = ["tt"]
reason = "no transistor corner"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
about = "Violations after routing"
corners = ["tt"]
reason = "the flow's own corners"
