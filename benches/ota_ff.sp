Lazref amplifier characterisation, fast corner
* =============================================================================
* ota_ff.sp      Amplifier characterisation, fast corner
* =============================================================================

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" ff
.temp 125
.param vsup = 1.98
.param vcm  = 0.17
.param vout = 1.15

.include ota_char.sp

.end
