kind = "models"

[[spec]]
name = "gain"
figure = "calib.gain_db"
min = 13
corners = ["tt" "ss_cold"]
