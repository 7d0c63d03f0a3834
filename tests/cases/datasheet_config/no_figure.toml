kind = "models"

[[spec]]
name = "gain"
min = 13
