Lazref trim unit error at the major carry, kit mismatch
* =============================================================================
* trim_carry.sp      Trim unit error at the major carry
* =============================================================================
* Run from benches/ with `ngspice -b trim_carry.sp`. Each of 200 draws of the
* kit's mismatch reads the five trim units and the output leg M8 at tt and
* 27 C, with every drain at 0.8 V. The carry error is the output change of
* the move from code 16 to 15, in LSB of M8's current (I_M8 / 284), less the
* one LSB of the law.

* the kit library with the poly coefficient restored (make models)
.lib "../build/models/sky130.lib.spice" tt_mm
.temp 27

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* M8 as a diode sets vg for 33 nA a finger. vl and the reference copy's drain
* sit at 0.8 V, vcas and vbp at their typical levels.
vdd   vdd  0 1.8
vcas  vcas 0 0.28
vbp   vbp  0 0.78
vl    vl   0 0.8
vd8   d8   0 0.8
iref  vg   0 2.343u

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 1.8

* -----------------------------------------------------------------------------
* Output leg M8 and its copy
* -----------------------------------------------------------------------------
* 71 fingers of W 1 and two L 20, as in the core, with always-on switches
xm8sw m8w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1  m=71 mult=71
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8a  m8m vg  m8w vdd sky130_fd_pr__pfet_01v8 w=1   l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8b  vg  vg  m8m vdd sky130_fd_pr__pfet_01v8 w=1   l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xr8sw r8w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1  m=71 mult=71
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xr8a  r8m vg  r8w vdd sky130_fd_pr__pfet_01v8 w=1   l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xr8b  d8  vg  r8m vdd sky130_fd_pr__pfet_01v8 w=1   l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
vss   vss  0 0

* -----------------------------------------------------------------------------
* Trim leaf
* -----------------------------------------------------------------------------
* hold and byp low, vref left on R_F and C_F alone
vhold hold 0 0
vbyp  byp  0 0
xtrim vdd vss vg vcas vl byp hold trim0 trim1 trim2 trim3 trim4 vref vbp
+ lazref_trim
.include ../spice/lazref_trim.spice

* -----------------------------------------------------------------------------
* Draws
* -----------------------------------------------------------------------------
* alter keeps the draw, and reset makes the next one
.control
set num_threads=1
set rndseed=7
let draws = 200
let upper = vector(draws)
let lower = vector(draws)
let lsb = vector(draws)
let index = 0
while index < draws
  reset
  op
  let upper[index] = i(vl)
  let lsb[index] = i(vd8) / 284
  alter vtrim4 dc = 0
  alter vtrim3 dc = 1.8
  alter vtrim2 dc = 1.8
  alter vtrim1 dc = 1.8
  alter vtrim0 dc = 1.8
  op
  let lower[index] = i(vl)
  alter vtrim4 dc = 1.8
  alter vtrim3 dc = 0
  alter vtrim2 dc = 0
  alter vtrim1 dc = 0
  alter vtrim0 dc = 0
  destroy all
  let index = index + 1
end
let carry = (lower - upper) / lsb + 1
let unit16 = upper / lsb - 16
let carry_mean = mean(carry)
let carry_sigma = sqrt(mean((carry - carry_mean) * (carry - carry_mean)))
let unit16_mean = mean(unit16)
let unit16_sigma = sqrt(mean((unit16 - unit16_mean) * (unit16 - unit16_mean)))
echo RESULT draws $&draws
echo RESULT carry_mean_lsb $&carry_mean
echo RESULT carry_sigma_lsb $&carry_sigma
echo RESULT unit16_mean_lsb $&unit16_mean
echo RESULT unit16_sigma_lsb $&unit16_sigma
.endc

.end
