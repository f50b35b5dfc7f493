Lazref amplifier characterisation, slow corner
* =============================================================================
* ota_ss.sp      Amplifier characterisation, slow corner
* =============================================================================

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" ss
.temp -40
.param vsup = 1.62
.param vcm  = 0.34
.param vout = 0.45

.include ota_char.sp

.end
