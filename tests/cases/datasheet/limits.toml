# datasheet test limits
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "range_low"
figure = "oscillator.low_ghz"
max = 5.0
unit = "GHz"
about = "lowest output frequency"

[[spec]]
name = "range_high"
figure = "oscillator.high_ghz"
min = 8.0
unit = "GHz"
about = "highest output frequency"

[[spec]]
name = "period_step"
figure = "mismatch.period_step_ps"
max = 5.0
unit = "ps"
corners = ["tt"]
reason = "set at typical"

[[spec]]
name = "period_step_stretch"
figure = "mismatch.period_step_ps"
max = 3.0
unit = "ps"
corners = ["tt"]
stretch = true
reason = "stretch goal at typical"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5.0
unit = "ps"
corners = ["ss"]
reason = "set at the slow corner"

[[spec]]
name = "power"
figure = "lock.power_mw"
max = 32
unit = "mW"
corners = ["tt"]
reason = "set at typical"
