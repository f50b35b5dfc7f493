* tt
.param mismatch_factor=1
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/models_fet.spice
.include /kit/continuous/models_capacitors.spice
.temp 27
