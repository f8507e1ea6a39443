# datasheet test case: a few rows of each kind
kind = "models"
kit = "sky130"

[[spec]]
name = "range_high"
figure = "tuning.f_high_mhz"
min = 1000
unit = "MHz"
at = {vdd = [1.71, 1.89]}

[[spec]]
name = "static_phase_error"
figure = "loop.static_phase_error_ps"
max = 80
unit = "ps"

[[spec]]
name = "duty"
figure = "buffer.duty_pct"
min = 47
max = 53
unit = "%"
samples = 2

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 6
unit = "mW"
corners = ["tt"]

[[spec]]
name = "frac_spur"
figure = "model.frac_spur_dbc"
max = -25
unit = "dBc"
stretch = true

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 0.5
unit = "mW"
corners = ["tt"]

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 6
