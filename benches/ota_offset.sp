Lazref amplifier offset over mismatch, typical corner
* =============================================================================
* ota_offset.sp      Amplifier input offset over 20 mismatch samples
* =============================================================================
* Each follower copy draws its own mismatch from the fixed seed. The offset is
* v(inp) - v(inn) with the loop settled, so a positive value means the input
* must sit above inn to hold the output.

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" tt_mm
.include ../spice/lazref_ota.spice
.option seed=1
.temp 27

.param vsup = 1.8
.param vcm  = 0.25
.param vout = 0.78

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
vdd      vdd      0        {vsup}
vin      inp      0        {vcm}

* core mirror replica, 2.5 uA through 75 fingers
xbias    vbp      vbp      vdd      vdd sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=75 mult=75 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias    vbp      0        2.5u

* -----------------------------------------------------------------------------
* Followers
* -----------------------------------------------------------------------------
.subckt follower vdd vbp inp out
vshift   out      inn      dc {vout-vcm}
xa       vdd      0        inp      inn      out      vbp      lazref_ota
.ends follower

x1       vdd      vbp      inp      out1     follower
x2       vdd      vbp      inp      out2     follower
x3       vdd      vbp      inp      out3     follower
x4       vdd      vbp      inp      out4     follower
x5       vdd      vbp      inp      out5     follower
x6       vdd      vbp      inp      out6     follower
x7       vdd      vbp      inp      out7     follower
x8       vdd      vbp      inp      out8     follower
x9       vdd      vbp      inp      out9     follower
x10      vdd      vbp      inp      out10    follower
x11      vdd      vbp      inp      out11    follower
x12      vdd      vbp      inp      out12    follower
x13      vdd      vbp      inp      out13    follower
x14      vdd      vbp      inp      out14    follower
x15      vdd      vbp      inp      out15    follower
x16      vdd      vbp      inp      out16    follower
x17      vdd      vbp      inp      out17    follower
x18      vdd      vbp      inp      out18    follower
x19      vdd      vbp      inp      out19    follower
x20      vdd      vbp      inp      out20    follower

* -----------------------------------------------------------------------------
* Reference follower
* -----------------------------------------------------------------------------
* gain 1e6 with 1 mV in series with its input, so it must read +1 mV
vref_os  inp      ref_p    dc 1m
eref     ref_out  0        ref_p    ref_inn  1e6
vref     ref_out  ref_inn  dc {vout-vcm}

.control
set num_threads=1
op

let ref_uv = (v(inp)-v(ref_inn))*1e6
if abs(ref_uv-1000) > 10
  echo FAIL reference offset reads $&ref_uv uV against 1000 uV
  quit 1
end

let offset = vector(20)
let offset[0] = v(inp)-v(x1.inn)
let offset[1] = v(inp)-v(x2.inn)
let offset[2] = v(inp)-v(x3.inn)
let offset[3] = v(inp)-v(x4.inn)
let offset[4] = v(inp)-v(x5.inn)
let offset[5] = v(inp)-v(x6.inn)
let offset[6] = v(inp)-v(x7.inn)
let offset[7] = v(inp)-v(x8.inn)
let offset[8] = v(inp)-v(x9.inn)
let offset[9] = v(inp)-v(x10.inn)
let offset[10] = v(inp)-v(x11.inn)
let offset[11] = v(inp)-v(x12.inn)
let offset[12] = v(inp)-v(x13.inn)
let offset[13] = v(inp)-v(x14.inn)
let offset[14] = v(inp)-v(x15.inn)
let offset[15] = v(inp)-v(x16.inn)
let offset[16] = v(inp)-v(x17.inn)
let offset[17] = v(inp)-v(x18.inn)
let offset[18] = v(inp)-v(x19.inn)
let offset[19] = v(inp)-v(x20.inn)
let offset = offset*1e6
let worst_uv = vecmax(abs(offset))
if worst_uv > 5000
  echo FAIL a follower did not settle, offset $&worst_uv uV
  quit 1
end
let mean_uv  = mean(offset)
let sigma_uv = sqrt(mean((offset-mean_uv)^2)*20/19)
let index = 0
while index < 20
  let sample = offset[index]
  let number = index + 1
  echo ota offset sample $&number uv $&sample
  let index = index + 1
end
echo ota offset_mean_uv   $&mean_uv
echo ota offset_sigma_uv  $&sigma_uv
.endc

.end
