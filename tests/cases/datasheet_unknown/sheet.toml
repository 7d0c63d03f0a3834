# A row on a bench that has no view

kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {lcoil_scale = 1.0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "tune_gain"
figure = "tune.gain_db"
about = "Gain against code"
unit = "dB"
min = 13
