Lazref amplifier characterisation, typical corner
* =============================================================================
* ota_tt.sp      Amplifier characterisation, typical corner
* =============================================================================

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" tt
.temp 27
.param vsup = 1.8
.param vcm  = 0.25
.param vout = 0.78

.include ota_char.sp

.end
