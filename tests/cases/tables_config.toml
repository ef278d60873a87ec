kind = "models"
kit  = "sky130"

[[spec]]
name   = "gain_error"
figure = "transfer.gain_error_pct"
max    = 1.0
unit   = "%"

[[spec]]
name    = "power"
figure  = "transfer.power_mw"
max     = 4
unit    = "mW"
corners = ["tt"]
reason  = "power is specified at the typical corner"

[[spec]]
name   = "model_gain_error"
figure = "model.gain_error_pct"
max    = 1.0
unit   = "%"

[[spec]]
name      = "threshold_high"
figure    = "threshold.high_error_mv"
min       = -80
max       = 80
unit      = "mV"
samples   = 30
statistic = "3sigma"
