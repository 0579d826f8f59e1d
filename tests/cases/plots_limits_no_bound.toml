kind = "models"

[[spec]]
name = "suppression_low"
figure = "suppression.sink_min_na"
max = 140

[[spec]]
name = "suppression_high"
figure = "suppression.sink_max_na"
max = 260

[[spec]]
name = "charge"
figure = "charge.error_pct"
max = 3
