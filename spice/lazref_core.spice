* =============================================================================
* lazref_core.spice      Banba core with split curvature branch
* =============================================================================
* This leaf holds exactly what layout/lazref_core.py draws. The tap dividers,
* the cascode bias and the loop capacitors are in lazref_divider.
* Unit resistor RU is res_xhigh_po 5.73 x 159 um (56.2 kOhm), wide for
* matching. Mirror finger of M0 to M3 and M8 is pfet_01v8 W 1, two L 20 in
* series (33 nA at 2.5 uA per 75 fingers), because the models bin no single L
* above 20. A device of N fingers is an upper and a lower instance, each with
* m = mult = N and one mid node, so its mismatch draw on the schematic is that
* of N fingers in parallel.

.subckt lazref_core vdd vss vg vcas vn vf a r0_top r0_bottom c d e f a_tap b_tap
+ vl

* -----------------------------------------------------------------------------
* PNP array
* -----------------------------------------------------------------------------
* Q0 units, each its own instance for its own mismatch draw
xq0_1 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_2 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_3 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_4 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_5 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_6 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_7 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_8 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
* PTAT-biased unit, and the two NLC units at the M0 current
xq1   vss vss a         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2   vss vss c         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3   vss vss d         sky130_fd_pr__pnp_05v5_W3p40L3p40
* array corner dummies, shorted
xqd_1 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_2 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_3 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_4 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40

* -----------------------------------------------------------------------------
* Resistors
* -----------------------------------------------------------------------------
* R0 sets the PTAT current. It is one shortened segment of the unit's width,
* 0.84 RU, chosen for the least box TC at tt.
xr0    r0_top r0_bottom vss sky130_fd_pr__res_xhigh_po_5p73 l=133.6

* R1 = 8 RU from A, tapped 3/8 up for A0. Each unit is two double-length
* segments in parallel, four times the area, because a tap ratio error turns
* into a CTAT error of the PTAT current.
xr1_1a a      r1_7   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_1b a      r1_7   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_2a r1_7   r1_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_2b r1_7   r1_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_3a r1_6   r1_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_3b r1_6   r1_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_4a r1_5   r1_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_4b r1_5   r1_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_5a r1_4   a_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_5b r1_4   a_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_6a a_tap  r1_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_6b a_tap  r1_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_7a r1_2   r1_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_7b r1_2   r1_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_8a r1_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr1_8b r1_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=318

* R2 = 8 RU from B, same split
xr2_1a r0_top r2_7   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_1b r0_top r2_7   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_2a r2_7   r2_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_2b r2_7   r2_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_3a r2_6   r2_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_3b r2_6   r2_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_4a r2_5   r2_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_4b r2_5   r2_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_5a r2_4   b_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_5b r2_4   b_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_6a b_tap  r2_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_6b b_tap  r2_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_7a r2_2   r2_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_7b r2_2   r2_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_8a r2_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr2_8b r2_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=318

* R3, R4, R5 = 2 RU each, so R1/R3 = 4 against XTI = 5
xr3_1  c      r3_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xr3_2  r3_1   a         vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xr4_1  d      r4_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xr4_2  r4_1   r0_top    vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xr5_1  e      r5_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xr5_2  r5_1   f         vss sky130_fd_pr__res_xhigh_po_5p73 l=159

* R_L = 4.28 RU, four units and a shortened segment of the same width, so
* V_REF depends on poly ratios alone
xrl_0  vl     rl_4      vss sky130_fd_pr__res_xhigh_po_5p73 l=43.9
xrl_1  rl_4   rl_3      vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xrl_2  rl_3   rl_2      vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xrl_3  rl_2   rl_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xrl_4  rl_1   vss       vss sky130_fd_pr__res_xhigh_po_5p73 l=159

* -----------------------------------------------------------------------------
* Core mirror, gate vg
* -----------------------------------------------------------------------------
* 75 fingers each, 2.5 uA at V_SG 1.16 V (tt, 27 C). The finger of two L 20
* cuts the ratio sigma between two fingers from 3.55% (W 1 L 8) to 1.14%.
* Each finger has an always-on source switch like those of M8 and the trim
* units, so the output ratio does not depend on the switches' resistance or
* its drift.
xm0sw m0w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1sw m1w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2sw m2w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3sw m3w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0a m0m vg m0w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0b m0s vg m0m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1a m1m vg m1w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b m1s vg m1m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2a m2m vg m2w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b m2s vg m2m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3a m3m vg m3w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b m3s vg m3m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, W/L 10 keeps V_SD of the mirror near 0.2 V at ss
xmc0 a      vcas m0s vdd sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmc1 r0_top vcas m1s vdd sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmc2 c      vcas m2s vdd sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmc3 d      vcas m3s vdd sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6

* -----------------------------------------------------------------------------
* Injection mirror, gates vn and vf
* -----------------------------------------------------------------------------
* M4 carries I_NL plus E's divider current, about 1.1 uA in 72 fingers.
* The width keeps V_SG low, so vn stays 0.36 V or more at ss, 1.62 V and
* -40 C, inside A1's high-gain range, without raising gm in weak inversion.
* A triode PMOS in each source cuts the gm of M4 to M6 and eases the
* compensation of the injection loops. L 3 (about 70 kOhm) leaves M4 enough
* V_SD at ss, -40 C with low resistors, where M4 carries the most current. A poly resistor there
* lets ngspice find a false point with the source node at minus kilovolts.
xm4  m4s vn m4r vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=72 mult=72
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5  m5s vn m5r vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=72 mult=72
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6  m6s vn m6r vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=72 mult=72
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4  m4r vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5  m5r vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6  m6r vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* M7 sources F's divider current less I_NL, 0.3 to 0.7 uA, degenerated
* by about 120 kOhm for the same reason
xm7  m7s vf m7r vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=24 mult=24
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7  m7r vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xmc4 e      vcas m4s vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5 c      vcas m5s vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc6 d      vcas m6s vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc7 f      vcas m7s vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Output leg, 284/300 of I_REF into R_L
* -----------------------------------------------------------------------------
* 71 fingers. The always-on switch matches the trim units' source switches.
xm8sw m8w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=71 mult=71
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8a  m8m vg  m8w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8b  m8s vg  m8m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc8  vl  vcas m8s vdd sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends lazref_core
