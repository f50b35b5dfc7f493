* =============================================================================
* lazref_trim.spice      5-bit PMOS trim units and output filter
* =============================================================================
* One LSB is I_REF/300. A unit finger (pfet W 1 L 8) carries 4 LSB at the
* core's current density, so bits 2 to 4 are 1, 2 and 4 fingers. Bit 1 is one
* finger of L 16 and bit 0 two such fingers in series.

.subckt lazref_trim vdd vss vg vcas vl byp hold trim0 trim1 trim2 trim3 trim4 vref

* -----------------------------------------------------------------------------
* Bit drivers
* -----------------------------------------------------------------------------
* a high bit pulls its switch gate low and turns the unit on
xin0 sw0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 sw0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1 sw1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 sw1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2 sw2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 sw2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xin3 sw3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 sw3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4 sw4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 sw4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Trim units
* -----------------------------------------------------------------------------
* Source switches, one W 0.5 finger for each unit finger, as on M8. A switch
* in the 600 mV drain path could not turn on. L 1 keeps the leakage of an
* open switch at ff and 125 C out of R_L.
xs0  u0w sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1  u1w sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2  u2w sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3  u3w sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4  u4w sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* 1, 2, 4, 8 and 16 LSB, bit 0 as two L 16 in series
xu0a u0m vg u0w vdd sky130_fd_pr__pfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0b u0s vg u0m vdd sky130_fd_pr__pfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1  u1s vg u1w vdd sky130_fd_pr__pfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2  u2s vg u2w vdd sky130_fd_pr__pfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3  u3s vg u3w vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4  u4s vg u4w vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes into R_L
xc0  vl vcas u0s vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1  vl vcas u1s vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2  vl vcas u2s vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3  vl vcas u3s vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4  vl vcas u4s vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Output filter
* -----------------------------------------------------------------------------
* R_F = 32 MOhm and C_F = 51 pF put the pole near 100 Hz. The filter sits
* after R_L, whose voltage is flat in temperature, so fast die heating does
* not drag V_REF behind the mirror gate.
xrf_1  vl    rf_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_2  rf_15 rf_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_3  rf_14 rf_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_4  rf_13 rf_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_5  rf_12 rf_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_6  rf_11 rf_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_7  rf_10 rf_9  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_8  rf_9  rf_8  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_9  rf_8  rf_7  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_10 rf_7  rf_6  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_11 rf_6  rf_5  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_12 rf_5  rf_4  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_13 rf_4  rf_3  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_14 rf_3  rf_2  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_15 rf_2  rf_1  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xrf_16 rf_1  vref  vss sky130_fd_pr__res_xhigh_po_0p35 l=271

xcf_1 vref vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xcf_2 vref vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xcf_3 vref vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xcf_4 vref vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* NMOS bypass: at 0.6 V it keeps 0.4 V of drive at ss, 1.62 V
xbyp vl byp vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Leakage cancel. The bypass switch's junction on vref sinks 7 pA to the
* substrate at 125 C, 0.22 mV across R_F. The same diffusion as p+ in an
* n-well at vdd sources 1.0 to 1.04 times that from 80 to 125 C, so a PMOS of
* the switch's size across R_F, held off with its gate at vdd, returns it.
xbypc vref vdd vl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* vl pull-down while hold is asserted. W 1 L 1 sinks the output leg's start-up
* surplus with vl under 0.1 V. Any current on vl adds to R_L's. Off, L 1
* keeps its leakage at ff and 125 C near 20 pA (V_REF moves 5 uV).
xhold vl hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_rf vref vss 30f
cw_sw sw4  vss 5f

.ends lazref_trim
