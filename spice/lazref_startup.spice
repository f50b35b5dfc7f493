* =============================================================================
* lazref_startup.spice      Start-up release on Q0 current, bypass timer
* =============================================================================
* Release is judged on the drop across R0 (r0_top - r0_bottom), which is
* I_Q0 R0. Once the core runs it is V_T ln 8. In every resistor-only state Q0
* and Q1 carry almost nothing and the drop is near zero. The comparator trips
* at about V_T, so vg is released only once Q1 conducts about half its current.
* The comparator is biased from vcas, which is self-biased and present
* whenever the supply is, so det follows the drop in every state. A supply
* dip that stops the core pulls det low, and the kick, the hold and the
* bypass run again.

.subckt lazref_startup vdd vss vg r0_top r0_bottom byp hold vbp vcas

* -----------------------------------------------------------------------------
* Release comparator
* -----------------------------------------------------------------------------
* Tail from a long copy of vcas, 5 to 18 nA over the corners (a twenty-fifth
* of the cascode bias). A copy of vg would be zero in the zero state and leave
* det floating at whatever level a supply dip left it.
xcb1  cb1  vcas vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb2  cb2  vcas cb1  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb3  cb3  vcas cb2  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb4  cb4  vcas cb3  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb5  cb5  vcas cb4  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb6  cb6  vcas cb5  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb7  cb7  vcas cb6  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb8  cb8  vcas cb7  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb9  cb9  vcas cb8  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb10 cb10 vcas cb9  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb11 cb11 vcas cb10 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb12 cb12 vcas cb11 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb13 cb13 vcas cb12 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb14 cb14 vcas cb13 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb15 cb15 vcas cb14 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb16 cb16 vcas cb15 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb17 cb17 vcas cb16 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb18 cb18 vcas cb17 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb19 cb19 vcas cb18 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb20 cb20 vcas cb19 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb21 cb21 vcas cb20 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb22 cb22 vcas cb21 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb23 cb23 vcas cb22 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb24 cb24 vcas cb23 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb25 cb25 vcas cb24 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb26 cb26 vcas cb25 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb27 cb27 vcas cb26 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb28 cb28 vcas cb27 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb29 cb29 vcas cb28 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcb30 cbn  vcas cb29 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
xcbn cbn cbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xct  tail cbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tail boost while the kick runs. The tail alone slews det too slowly, and
* the kick then drives vg far below its final value before release. The
* boost stops with the kick, so it costs no idle current.
xctb tail en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair 1:2 gives an offset of about n V_T ln 2 in weak inversion.
* At 125 C the inputs sit near 0.4 V, about one threshold, so the pair is
* wide to slew det fast. At W 2 and 4 the kick ran 4 us past the trip.
xpb  ld   r0_top    tail vss sky130_fd_pr__nfet_01v8 w=8 l=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xpe  det  r0_bottom tail vss sky130_fd_pr__nfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xld  ld   ld  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo  det  ld  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Third input at the tail bias. In the zero state r0_top and r0_bottom sit
* at vss and the pair is cut off, so this device takes the tail and pulls
* det low. Running, it carries at most 1.3% of the tail, at 125 C where the
* inputs fall to about its gate voltage.
xpz  det  cbn       tail vss sky130_fd_pr__nfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Pull-down of vg
* -----------------------------------------------------------------------------
xen  en   det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xep  en   det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* Two stacks of two W 1 L 20 limit the kick to about 4 uA into vg at 1.8 V
* (5.9 uA at 1.98 V, as it grows with the supply), which carries over
* 130 pF of mirror gate and 26.5 pF of loop capacitor. W 0.42 at L 20 falls in a model bin
* that fails at ss (negative Pclm). The lower one is always on, so su1 sits
* at vss while the kick is off instead of floating between two off channels
* (where en's fall threw it to 3.4 V).
xsu1 vg   en   su1  vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu2 su1  vdd  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Output hold timer
* -----------------------------------------------------------------------------
* hold pulls vl, and vref through the closed bypass, to vss from power-up
* until an RC delay after release. The output leg shares vg, so its surplus
* while vg is pulled down goes to vss instead of into C_F, and C_F then
* charges through R_L alone. R and C are the poly and MIM of R_F and C_F, so
* the delay follows R_L C_F over the resistor and capacitor corners.
xhr  hld  en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Six units of R_F (12 MOhm) and 6.2 pF, so hold falls once the core and
* the amplifiers have settled from the kick; the rest of the settling
* budget goes to R_L C_F. The resistor draws 150 nA only while en is high.
xhr_1 vdd   hr_5  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xhr_2 hr_5  hr_4  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xhr_3 hr_4  hr_3  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xhr_4 hr_3  hr_2  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xhr_5 hr_2  hr_1  vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xhr_6 hr_1  hld   vss sky130_fd_pr__res_xhigh_po_0p35 l=271
xhc_1 hld  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xhc_2 hld  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xhc_3 hld  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Equal W/L trips near 0.4 vdd at every corner, since Vtn and Vtp move
* together
xhn  hold hld  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp  hold hld  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Bypass timer
* -----------------------------------------------------------------------------
* While hold is high the timer node is held low and the bypass is closed.
* After hold falls about 7 nA from vbp charges 1.8 pF, so R_F stays bypassed
* for 160 us or more, over ten R_L C_F after C_F starts to charge. The timer
* draws nothing once charged.
xtr  tmr  hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtc1 tc1  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtc2 tmr  vbp  tc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xct1 tmr  vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* weak pull-down lifts the threshold, so the start-up kick cannot end the timer
xbn  byp  tmr  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp  byp  tmr  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw_en  en   vss 5f
cw_su1 su1  vss 2f
cw_det det  vss 5f
cw_byp byp  vss 10f
cw_hld hld  vss 5f
cw_hold hold vss 10f

.ends lazref_startup
