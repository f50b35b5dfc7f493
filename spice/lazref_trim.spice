* =============================================================================
* lazref_trim.spice      5-bit PMOS trim units and output filter
* =============================================================================
* One LSB is I_REF/300. A unit finger is the core's (pfet W 1, two L 20 in
* series) and carries 4 LSB, so bits 2 to 4 are 1, 2 and 4 fingers in
* parallel, bit 1 two fingers in series and bit 0 four.

.subckt lazref_trim vdd vss vg vcas vl byp hold trim0 trim1 trim2 trim3 trim4 vref
+ vbp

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
* Source switches, one W 0.5 L 1 device for each finger in parallel, as on
* M8, and one more in series for each finger in series, so every unit sees
* the same switch drop as M8 at its own current. A switch in the 600 mV drain
* path could not turn on. L 1 keeps the leakage of an open switch at ff and
* 125 C out of R_L.
xs0a u0w3 sw0 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0b u0w2 sw0 u0w3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0c u0w1 sw0 u0w2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0d u0w  sw0 u0w1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1a u1w1 sw1 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1b u1w  sw1 u1w1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2  u2w  sw2 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3  u3w  sw3 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4  u4w  sw4 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* 1 LSB, four fingers in series
xu0a u0m7 vg u0w  vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0b u0m6 vg u0m7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0c u0m5 vg u0m6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0d u0m4 vg u0m5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0e u0m3 vg u0m4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0f u0m2 vg u0m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0g u0m1 vg u0m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0h u0s  vg u0m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2 LSB, two fingers in series
xu1a u1m3 vg u1w  vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1b u1m2 vg u1m3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1c u1m1 vg u1m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1d u1s  vg u1m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 4, 8 and 16 LSB, one, two and four fingers
xu2a u2m  vg u2w  vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2b u2s  vg u2m  vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3a u3m  vg u3w  vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3b u3s  vg u3m  vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4a u4m  vg u4w  vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4b u4s  vg u4m  vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=4 mult=4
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

* NMOS bypass: at 0.6 V it keeps 0.4 V of drive at ss, 1.62 V. The re-close
* below drives this same switch, because a second one would double the
* junction leakage on vref.
xbyp vl bgate vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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

* -----------------------------------------------------------------------------
* Bypass re-close on a code change
* -----------------------------------------------------------------------------
* Once the start-up bypass has opened, V_REF follows a code change through R_F
* into C_F and the load (2.5 ms with high R and C), and a move of 16 codes
* needs over 10 ms to come within 0.1%. An edge of any trim bit restarts a
* timer that closes the bypass again for about 200 us, so C_F follows vl
* through R_L.

* Edge detectors. Each edge kicks a node held at vss by two W 1 L 20 devices
* in series, which end the kick in about 0.5 us. In that time the W 2 L 0.5
* device beside it empties the timer. Rising bits kick through the trim pins,
* falling bits through the switch gates. A poly pull-down here made every
* power-up transient about seven times slower.
xkc0r trim0 k0r sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc0f sw0   k0f sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc1r trim1 k1r sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc1f sw1   k1f sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc2r trim2 k2r sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc2f sw2   k2f sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc3r trim3 k3r sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc3f sw3   k3f sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc4r trim4 k4r sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc4f sw4   k4f sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xkd0r  k0r  vdd kd0r vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd0rb kd0r vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd0f  k0f  vdd kd0f vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd0fb kd0f vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd1r  k1r  vdd kd1r vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd1rb kd1r vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd1f  k1f  vdd kd1f vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd1fb kd1f vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd2r  k2r  vdd kd2r vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd2rb kd2r vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd2f  k2f  vdd kd2f vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd2fb kd2f vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd3r  k3r  vdd kd3r vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd3rb kd3r vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd3f  k3f  vdd kd3f vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd3fb kd3f vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd4r  k4r  vdd kd4r vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd4rb kd4r vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd4f  k4f  vdd kd4f vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd4fb kd4f vdd vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xks0r ktm k0r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks0f ktm k0f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks1r ktm k1r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks1f ktm k1f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks2r ktm k2r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks2f ktm k2f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks3r ktm k3r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks3f ktm k3f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks4r ktm k4r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xks4f ktm k4f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Timer, as the start-up bypass timer: about 7 nA from vbp into 1.8 pF. It
* starts empty at power-up and ends near the start-up bypass opening.
xkt1 kt1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkt2 ktm vbp kt1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xktc ktm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The start-up's hold empties the timer as well, so after a supply dip the
* window restarts with the start-up bypass and keeps no state from the dip
xkh  ktm hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bypass gate, high while byp is high or the timer runs. The weak ktm device
* lifts the threshold as in the start-up timer.
xkin bypn  byp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xkip bypn  byp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xkna bgate ktm  kn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xknb kn    bypn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xkpa bgate ktm  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xkpb bgate bypn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw_rf    vref  vss 30f
cw_sw    sw4   vss 5f
cw_ktm   ktm   vss 10f
cw_bgate bgate vss 10f

.ends lazref_trim
