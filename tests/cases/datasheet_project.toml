include = "datasheet_limits.toml"

[[spec]]
name = "kvco_p"
figure = "vco.kvco_p_5g0_mhz_per_v"
min = 40
max = 74
unit = "MHz/V"
about = "proportional gain at 5.0 GHz; the trim reaches G = 0.25 only inside this range"
