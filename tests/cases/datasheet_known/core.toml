# A drawn block's configuration, whose netlist column names the view

kind = "analog"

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
name = "core_nf"
figure = "noise.nf_db"
about = "Noise figure, core extracted"
unit = "dB"
max = 6.5
cell = "lna_core"
