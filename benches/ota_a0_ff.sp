Lazref A0 amplifier characterisation, fast corner
* =============================================================================
* ota_a0_ff.sp      A0 amplifier characterisation, fast corner
* =============================================================================

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" ff
.temp 125
.param vsup = 1.98
.param vcm  = 0.20
.param vout = 1.15

.include ota_a0_char.sp

.end
