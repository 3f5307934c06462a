# Small limits file for the results table's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "tdc_step"
figure = "tdc.step_ps"
min = 10.5
max = 14.5
unit = "ps"

[[spec]]
name = "tdc_mismatch"
figure = "tdc.gain_mismatch_pct"
min = -8
max = 8
unit = "%"
samples = 20
statistic = "3sigma"
corners = ["tt", "ss", "ff"]
reason = "mismatch is sampled at every corner"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 0.7
max = 1.3
unit = "MHz"

[[spec]]
name = "glitch_free"
figure = "buffer.min_pulse_pct"
min = 40
unit = "%"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the self-checking bench runs RTL"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 15
unit = "ps rms"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "ref_spur"
figure = "loop.ref_spur_dbc"
max = -40
unit = "dBc"
stretch = true
