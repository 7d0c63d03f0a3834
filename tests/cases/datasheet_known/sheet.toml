# One row of each sort, at made-up values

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

[models]
no_liberty = "rows judge benches"

[[bench]]
name = "calib"
command = "tclsh bench/calib.tcl"
cell = ["lna_core", "tank_bank"]

[[spec]]
name = "gain"
figure = "calib.gain_db"
about = "Gain at the calibrated code"
unit = "dB"
min = 13

[[spec]]
name = "s11"
figure = "s11.s11_db"
about = "S11, worst over the band"
unit = "dB"
max = -8

[[spec]]
name = "step"
figure = "lowmode.step_db"
about = "Low mode step"
unit = "dB"
min = 10
max = 18

[[spec]]
name = "ratio"
figure = "calib.det_ratio"
about = "Detector ratio"
min = 1.8
out_of_reach = ["first record, with a comma", "second record", "third record"]

[[spec]]
name = "nf_typical"
figure = "noise.nf_db"
about = "Noise figure, typical (stretch)"
unit = "dB"
max = 5
stretch = true
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
about = "Comparator offset, 3 sigma"
unit = "mV"
min = -12
max = 12
samples = 30
statistic = "3sigma"
corners = ["ss_cold"]
reason = "slow and cold only"

[[spec]]
name = "det_level"
figure = "calib.det_mv"
about = "Detector level with mismatch"
unit = "mV"
min = 150
samples = 3
corners = ["ss_hot", "ff_cold"]
reason = "two corners"

[[spec]]
name = "yield"
figure = "model_mc.cal_yield_pct"
about = "Model yield"
unit = "%"
min = 95
stretch = true
corners = ["ss_cold", "ss_hot"]
reason = "low supply"

[[spec]]
name = "logic_bench"
figure = "rtl.failures"
about = "Logic bench failures"
max = 0
corners = ["tt"]
reason = "one command"

[[spec]]
name = "setup_slow"
figure = "flow.setup_slack_slow_ns"
about = "Setup slack, slow"
unit = "ns"
min = 0
corners = ["tt"]
reason = "one command"
