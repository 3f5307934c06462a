# Small configuration for the results table's tests
include = "tests/cases/results/table.limits.toml"

[[spec]]
name = "review_r2_vref"
figure = "review_r2.vref127_v"
max = 1.40
unit = "V"
at = {temp = [-40, 125]}

[[spec]]
name = "comparator_decision"
figure = "comparator.decision_half_ns"
max = 0.5
unit = "ns"

[[spec]]
name = "fcount_window"
figure = "fcount.window_error"
min = -1
max = 1
