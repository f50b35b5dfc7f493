* =============================================================================
* ota_a0_char.sp      A0 amplifier characterisation for the corner decks
* =============================================================================
* The corner deck loads the models and sets .temp and the parameters vsup,
* vcm (input common mode) and vout (output level). Each figure is printed on
* a line that starts with "ota". A failed check prints FAIL and exits with 1.

.include ../spice/lazref_ota_a0.spice

* -----------------------------------------------------------------------------
* Supply, bias and load
* -----------------------------------------------------------------------------
vdd      vdd      0        {vsup}
vamp     vdd      vdd_amp  0

* core mirror replica, 2.5 uA through 75 fingers
xbias    vbp      vbp      vdd      vdd sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=75 mult=75 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias    vbp      0        2.5u

* -----------------------------------------------------------------------------
* Follower with a level shift
* -----------------------------------------------------------------------------
* vshift sets the output level. With an ideal shift the loop gain is
* v(out) / (v(inp) - v(inn)), and a follower sees the open-loop gain.
vin      inp      0        dc {vcm} ac 1
vshift   out      inn      dc {vout-vcm}
xa       vdd_amp  0        inp      inn      out      vbp      lazref_ota_a0
cload    out      vdd      25p

* -----------------------------------------------------------------------------
* Reference loop
* -----------------------------------------------------------------------------
* 80 dB, dominant pole into 25 pF, second pole at 1 MHz. Measured like the
* amplifier, it must give 80 dB, unity gain at 63.5 kHz and 86.4 deg.
gref     0        ref_a    inp      ref_in   10u
rref     ref_a    0        1g
cref     ref_a    0        25p
eref     ref_b    0        ref_a    0        1
rpole    ref_b    ref_out  1k
cpole    ref_out  0        159.155p
vref     ref_out  ref_in   dc 0

.csparam vcm  = {vcm}
.csparam vout = {vout}

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Reference check
* -----------------------------------------------------------------------------
ac dec 20 1m 100meg
let aref     = v(ref_out)/(v(inp)-v(ref_in))
let aref_db  = db(aref)
let aref_ph  = 180/pi*cph(aref)
let ref_ugf  = -1
let ref_ph   = 0
meas ac ref_ugf when aref_db=0
meas ac ref_ph find aref_ph at=ref_ugf
let ref_gain = aref_db[0]
let ref_pm   = 180 + ref_ph
if abs(ref_gain-80) > 0.05 | abs(ref_ugf/63.53e3-1) > 0.01 | abs(ref_pm-86.36) > 0.3
  echo FAIL reference loop: $&ref_gain dB, $&ref_ugf Hz, $&ref_pm deg
  quit 1
end

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------
op
let settle   = abs(v(out)-vout)
if settle > 5m
  echo FAIL follower did not settle: out $&v(out) V against $&vout V
  quit 1
end
let iamp_ua  = i(vamp)*1e6
let vsd_mv   = (v(vdd)-v(xa.tail))*1e3
let vos_uv   = (v(inp)-v(inn))*1e6
let cgg_1    = @m.xa.xinp_1.msky130_fd_pr__pfet_01v8[cgg]
let pair_gm_id = @m.xa.xinp_1.msky130_fd_pr__pfet_01v8[gm]/@m.xa.xinp_1.msky130_fd_pr__pfet_01v8[id]
let sink_gm_id = @m.xa.xsink_p1.msky130_fd_pr__nfet_01v8[gm]/@m.xa.xsink_p1.msky130_fd_pr__nfet_01v8[id]
echo ota pair_gm_id      $&pair_gm_id
echo ota sink_gm_id      $&sink_gm_id
let cgg_2    = @m.xa.xinp_2.msky130_fd_pr__pfet_01v8[cgg]
let cgg_3    = @m.xa.xinp_3.msky130_fd_pr__pfet_01v8[cgg]
let cgg_4    = @m.xa.xinp_4.msky130_fd_pr__pfet_01v8[cgg]
let cin_pf   = (cgg_1+cgg_2+cgg_3+cgg_4)*1e12
echo ota current_ua      $&iamp_ua
echo ota tail_vsd_mv     $&vsd_mv
echo ota fold_v          $&v(xa.fold_p) $&v(xa.fold_n)
echo ota offset_uv       $&vos_uv
echo ota input_cgg_pf    $&cin_pf

* -----------------------------------------------------------------------------
* Gain, unity-gain frequency and phase margin at the nominal point
* -----------------------------------------------------------------------------
ac dec 20 1m 100meg
let a        = v(out)/(v(inp)-v(inn))
let a_db     = db(a)
let a_ph     = 180/pi*cph(a)
let ugf      = -1
let ph       = 0
meas ac ugf when a_db=0
meas ac ph find a_ph at=ugf
if ugf < 0
  echo FAIL no unity-gain crossing
  quit 1
end
let gain_db  = a_db[0]
let ugf_khz  = ugf/1e3
let pm_deg   = 180 + ph
echo ota gain_db         $&gain_db
echo ota ugf_khz         $&ugf_khz
echo ota pm_deg          $&pm_deg

* -----------------------------------------------------------------------------
* Gain across the output range
* -----------------------------------------------------------------------------
foreach level 0.25 0.28 0.31 0.35 0.40 0.45 0.60 0.75 0.90 1.05 1.15 1.30
  let shift = $level - vcm
  alter vshift dc = $&shift
  op
  let settle = abs(v(out)-$level)
  if settle > 5m
    echo FAIL follower did not settle at $level V
    quit 1
  end
  ac dec 5 1m 10m
  let a_db = db(v(out)/(v(inp)-v(inn)))
  let gain_db = a_db[0]
  echo ota swing vout $level gain_db $&gain_db
end

* -----------------------------------------------------------------------------
* Gain and tail headroom across the input common mode
* -----------------------------------------------------------------------------
foreach level 0.00 0.10 0.17 0.20 0.27 0.34 0.37 0.40 0.45
  alter vin dc = $level
  let shift = vout - $level
  alter vshift dc = $&shift
  op
  let settle = abs(v(out)-vout)
  if settle > 5m
    echo FAIL follower did not settle at input $level V
    quit 1
  end
  let vsd_mv = (v(vdd)-v(xa.tail))*1e3
  echo ota cm vin $level tail_vsd_mv $&vsd_mv
  ac dec 5 1m 10m
  let a_db = db(v(out)/(v(inp)-v(inn)))
  let gain_db = a_db[0]
  echo ota cm vin $level gain_db $&gain_db
end

* -----------------------------------------------------------------------------
* Zero state
* -----------------------------------------------------------------------------
* With no bias current vbp rises to vdd. What remains is junction leakage,
* about 1 nA at 125 C, far below the 33 nA of one bias finger.
alter vin dc = vcm
let shift = vout - vcm
alter vshift dc = $&shift
alter ibias dc = 0
op
let izero_na = i(vamp)*1e9
let vbp_gap  = v(vdd)-v(vbp)
echo ota zero_vdd_vbp_v  $&vbp_gap
echo ota zero_current_na $&izero_na
if izero_na > 5
  echo FAIL amplifier draws current with vbp at vdd
  quit 1
end
.endc
