kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "locked"
figure = "calib.gain_db"
unit = "dB"
min = 13
