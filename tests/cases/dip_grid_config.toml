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

[[bench]]
name    = "startup_dip"
command = "python3 benches/startup_dip.py --levels 0 0.5 1.1"
cell    = "lazref_core"

[[spec]]
name   = "startup_dip_grid"
figure = "startup_dip.settle_us"
max    = 200
at     = {temp = [-40, 125]}
