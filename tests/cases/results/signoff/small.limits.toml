kind = "models"
kit = "sky130"

[models]
no_liberty = "a small case of the results table"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"
about = "Gain of the amplifier"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 10
unit = "mV"
about = "Offset, printed twice at tt"

[[spec]]
name = "window"
figure = "amp.window_mhz"
min = 1.2
max = 3.0
unit = "MHz"
about = "Bandwidth between two limits"

[[spec]]
name = "power"
figure = "amp.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "the specification states power at the typical corner"
about = "Power"

[[spec]]
name = "spread"
figure = "amp.spread_deg"
max = 4
unit = "deg"
samples = 3
about = "Spread over the mismatch run"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 9
unit = "ps"
about = "Jitter estimate"

[[spec]]
name = "count"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the RTL bench runs around the model, where no process corner applies"
about = "Failed checks"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times the logic at its own corners"
about = "Setup slack"
