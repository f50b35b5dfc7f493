[[spec]]
name    = "startup_mismatch_a0_off"
max     = 200
samples = 2

[[spec]]
name    = "startup_mismatch_a0_on"
max     = 200
samples = 2

[[spec]]
name    = "startup_mismatch_overshoot_a0_off"
max     = 5
samples = 2

[[spec]]
name    = "startup_mismatch_overshoot_a0_on"
max     = 5
samples = 2
