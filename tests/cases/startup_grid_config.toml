kind = "models"
kit  = "sky130"

[[corner]]
name    = "ss_1v62_high"
process = "ss"
vdd     = 1.62
temp    = 27
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_1v98_low"
process = "ff"
vdd     = 1.98
temp    = 27
res     = "low"
cap     = "low"

[[spec]]
name   = "startup_grid"
figure = "startup.settle_us"
max    = 200
at     = {temp = [-40, 125]}

[[spec]]
name   = "startup_grid_overshoot"
figure = "startup.overshoot_pct"
max    = 5
at     = {temp = [-40, 125]}
