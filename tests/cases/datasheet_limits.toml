kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100

[[spec]]
name = "range_high"
figure = "vco.f_high_ghz"
min = 5.0
unit = "GHz"
about = "highest frequency of the band bank"

[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 1.5
unit = "dB"
about = "jitter-transfer peaking after trim, worst ratio"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 3.5
unit = "ps"
about = "integrated jitter, an estimate from simulated sensitivities and device noise"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 2.5
unit = "ps"
stretch = true
about = "integrated jitter, stretch"

[[spec]]
name = "bringup_lock"
figure = "model.bringup_locked"
min = 1
about = "bring-up code reaches lock on the model"

[[spec]]
name = "power_analog"
figure = "cycles.power_mw"
stretch = true
corners = ["tt"]
unit = "mW"
about = "analog power at 5.0 GHz"

[[spec]]
name = "power_logic"
figure = "flow.power_mw"
stretch = true
corners = ["tt"]
unit = "mW"
about = "logic power from the routed flow"

[[goal]]
figure = "power_total_mw"
value = "spec.power_analog + spec.power_logic"
max = 26
