kind = "models"

[[spec]]
name = "suppression_low
max = 140
