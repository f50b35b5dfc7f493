Lazref A0 amplifier characterisation, slow corner
* =============================================================================
* ota_a0_ss.sp      A0 amplifier characterisation, slow corner
* =============================================================================

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" ss
.temp -40
.param vsup = 1.62
.param vcm  = 0.37
.param vout = 0.35

.include ota_a0_char.sp

.end
