# A small limits file for the datasheet's tests: two corners; max rows and min rows whose worst
# comes first or last among their values; rows at `at` points; a stretch row met and one unmet; an
# unmet row with a pending reason and one without; a row of every bench that the datasheet knows;
# flow rows at the slow and the fast Liberty corner; the settle row, which the datasheet annotates.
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
about = "Supply power of the analog blocks"
at = {frac = 24.0}
corners = ["tt"]
reason = "the typical corner"

[[spec]]
name = "model_step"
figure = "step.model_err_pct"
max = 20
unit = "%"
about = "Model against transistors"
at = {frac = 16.125}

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
name = "settle"
figure = "model.settle_ns"
max = 1000
unit = "ns"
about = "A 5 % frequency step within one band settles to 100 ppm"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5
unit = "ps"
about = "Integrated jitter, an estimate"
corners = ["tt"]
reason = "the typical corner"

[[spec]]
name = "qn_suppression"
figure = "model.qn_suppression_db"
min = 20
unit = "dB"
about = "Quantization noise suppression"
stretch = true

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 4
unit = "ps"
about = "Integrated jitter, stretch bar"
corners = ["tt"]
reason = "the typical corner"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Failed checks of the logic bench"
corners = ["tt"]
reason = "no transistor corner"

[[spec]]
name = "logic_cases"
figure = "logic.cases"
min = 8
about = "Cases run by the logic bench"
corners = ["tt"]
reason = "no transistor corner"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
about = "Violations after routing"
corners = ["tt"]
reason = "the flow's own corners"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ps"
min = 0
unit = "ps"
about = "Worst setup slack at the slow corner"
corners = ["tt"]
reason = "the flow's own corners"

[[spec]]
name = "flow_hold_fast"
figure = "flow.hold_slack_fast_ps"
min = 0
unit = "ps"
about = "Worst hold slack at the fast corner"
corners = ["tt"]
reason = "the flow's own corners"
