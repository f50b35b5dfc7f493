Lazref A0 amplifier offset over mismatch, typical corner
* =============================================================================
* ota_a0_offset.sp      A0 input offset over 200 mismatch draws
* =============================================================================
* The kit's mismatch sections draw new values at each reset, so one follower
* gives the whole spread. The draws are this deck's own, not the sign-off
* sampler's. The offset is v(inp) - v(inn) with the loop settled.

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" tt_mm
.include ../spice/lazref_ota_a0.spice
.temp 27

* A0's tap common mode at 7/16 of V_A and its output near vg
.param vsup = 1.8
.param vcm  = 0.30
.param vout = 0.70

* -----------------------------------------------------------------------------
* Supply, bias and follower
* -----------------------------------------------------------------------------
vdd      vdd      0        {vsup}
vin      inp      0        {vcm}

* core mirror replica, 2.5 uA through 75 fingers
xbias    vbp      vbp      vdd      vdd sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=75 mult=75 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias    vbp      0        2.5u

vshift   out      inn      dc {vout-vcm}
xa       vdd      0        inp      inn      out      vbp      lazref_ota_a0

.control
set num_threads=1
set rndseed=7
let draws  = 200
let offset = vector(draws)
let index  = 0
while index < draws
  reset
  op
  let offset[index] = (v(inp) - v(inn)) * 1e6
  let index = index + 1
end

let worst_uv = vecmax(abs(offset))
if worst_uv > 5000
  echo FAIL a draw did not settle, offset $&worst_uv uV
  quit 1
end
let mean_uv  = mean(offset)
let sigma_uv = sqrt(mean((offset - mean_uv)^2) * draws / (draws - 1))
let spread   = vecmax(offset) - vecmin(offset)
if spread < 1
  echo FAIL every draw gave the same offset, so no mismatch was drawn
  quit 1
end
echo ota offset_draws     $&draws
echo ota offset_mean_uv   $&mean_uv
echo ota offset_sigma_uv  $&sigma_uv
echo ota offset_worst_uv  $&worst_uv
.endc

.end
