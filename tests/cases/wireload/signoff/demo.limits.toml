kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, wireload = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = { rscale = 1.2, cscale = 1.2, wireload = 1.0 }

[[spec]]
name = "gain"
figure = "alpha.gain_db"
max = 10
unit = "dB"

[[spec]]
name = "speed"
figure = "alpha.speed_ghz"
min = 5
unit = "GHz"

[[spec]]
name = "speed_stretch"
figure = "alpha.speed_ghz"
min = 6
unit = "GHz"
stretch = true
