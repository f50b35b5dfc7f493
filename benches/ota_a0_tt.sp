Lazref A0 amplifier characterisation, typical corner
* =============================================================================
* ota_a0_tt.sp      A0 amplifier characterisation, typical corner
* =============================================================================

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" tt
.temp 27
.param vsup = 1.8
.param vcm  = 0.30
.param vout = 0.70

.include ota_a0_char.sp

.end
