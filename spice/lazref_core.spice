* =============================================================================
* lazref_core.spice      Banba core with split curvature branch
* =============================================================================
* This leaf holds exactly what layout/lazref_core.py draws. The tap dividers,
* the cascode bias and the loop capacitors are in lazref_divider.
* Unit resistor RU is res_xhigh_po 5.73 x 159 um (56.2 kOhm), wide for
* matching. The core mirror finger is pfet_01v8 W 1, two L 20 in series (33
* nA at 2.5 uA per 75 fingers), because the models bin no single L above 20.
* A device of N fingers is an upper (u) and a lower (l) instance, each with
* m = mult = N and one mid node, so its mismatch draw on the schematic is that
* of N fingers in parallel.

.subckt lazref_core vdd vss vg vcas vn vf a r0_top r0_bottom c d e f a_tap b_tap
+ vl

* -----------------------------------------------------------------------------
* PNP array
* -----------------------------------------------------------------------------
* Q0 units, each its own instance for its own mismatch draw
xq0_1  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_2  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_3  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_4  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_5  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_6  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_7  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_8  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_9  vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_10 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_11 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_12 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_13 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_14 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_15 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_16 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_17 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_18 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_19 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_20 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_21 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_22 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_23 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_24 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_25 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_26 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_27 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_28 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_29 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_30 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_31 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0_32 vss vss r0_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
* PTAT-biased Q1 of four units against Q0 of 32, for a smaller share of the
* TC spread, and the NLC units Q2 and Q3 at the M0 current. Q2 and Q3 keep
* Q1's unit count, because I_NL compares their density with Q1's.
xq1_1  vss vss a         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2  vss vss a         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_3  vss vss a         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_4  vss vss a         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1  vss vss c         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2  vss vss c         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3  vss vss c         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4  vss vss c         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_1  vss vss d         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_2  vss vss d         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_3  vss vss d         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_4  vss vss d         sky130_fd_pr__pnp_05v5_W3p40L3p40
* dummies of the array's ring, shorted
xqd_1  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_2  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_3  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_4  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_5  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_6  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_7  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_8  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_9  vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_10 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_11 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_12 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_13 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_14 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_15 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_16 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_17 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_18 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_19 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_20 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_21 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_22 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_23 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_24 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_25 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_26 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_27 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_28 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_29 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_30 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_31 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_32 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_33 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_34 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_35 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_36 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_37 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_38 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_39 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_40 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_41 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_42 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_43 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_44 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_45 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_46 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_47 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_48 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_49 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_50 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_51 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_52 vss vss vss       sky130_fd_pr__pnp_05v5_W3p40L3p40

* -----------------------------------------------------------------------------
* Resistors
* -----------------------------------------------------------------------------
* R0 sets the PTAT current, one shortened segment of the unit's width, tuned
* for the least box TC at tt on the extracted core. That is 0.35 um shorter
* than on this schematic, because the drawn mirror's dummy fingers, tied to
* vg, leak into A0's output above about 70 C.
xr0    r0_top r0_bottom vss sky130_fd_pr__res_xhigh_po_5p73 l=126.55

* R1 = 8 RU from A in 16 sections, tapped 7 sections up for A0. A section is
* three bars of 1.5 RU in parallel, 2.25 times the area of the old split,
* because a tap ratio error turns into a CTAT error of the PTAT current.
xr1_1a   a      r1_15  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_1b   a      r1_15  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_1c   a      r1_15  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_2a   r1_15  r1_14  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_2b   r1_15  r1_14  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_2c   r1_15  r1_14  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_3a   r1_14  r1_13  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_3b   r1_14  r1_13  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_3c   r1_14  r1_13  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_4a   r1_13  r1_12  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_4b   r1_13  r1_12  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_4c   r1_13  r1_12  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_5a   r1_12  r1_11  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_5b   r1_12  r1_11  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_5c   r1_12  r1_11  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_6a   r1_11  r1_10  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_6b   r1_11  r1_10  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_6c   r1_11  r1_10  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_7a   r1_10  r1_9   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_7b   r1_10  r1_9   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_7c   r1_10  r1_9   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_8a   r1_9   r1_8   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_8b   r1_9   r1_8   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_8c   r1_9   r1_8   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_9a   r1_8   a_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_9b   r1_8   a_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_9c   r1_8   a_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_10a  a_tap  r1_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_10b  a_tap  r1_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_10c  a_tap  r1_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_11a  r1_6   r1_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_11b  r1_6   r1_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_11c  r1_6   r1_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_12a  r1_5   r1_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_12b  r1_5   r1_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_12c  r1_5   r1_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_13a  r1_4   r1_3   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_13b  r1_4   r1_3   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_13c  r1_4   r1_3   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_14a  r1_3   r1_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_14b  r1_3   r1_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_14c  r1_3   r1_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_15a  r1_2   r1_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_15b  r1_2   r1_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_15c  r1_2   r1_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_16a  r1_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_16b  r1_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr1_16c  r1_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5

* R2 = 8 RU from B, same split
xr2_1a   r0_top r2_15  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_1b   r0_top r2_15  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_1c   r0_top r2_15  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_2a   r2_15  r2_14  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_2b   r2_15  r2_14  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_2c   r2_15  r2_14  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_3a   r2_14  r2_13  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_3b   r2_14  r2_13  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_3c   r2_14  r2_13  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_4a   r2_13  r2_12  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_4b   r2_13  r2_12  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_4c   r2_13  r2_12  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_5a   r2_12  r2_11  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_5b   r2_12  r2_11  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_5c   r2_12  r2_11  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_6a   r2_11  r2_10  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_6b   r2_11  r2_10  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_6c   r2_11  r2_10  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_7a   r2_10  r2_9   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_7b   r2_10  r2_9   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_7c   r2_10  r2_9   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_8a   r2_9   r2_8   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_8b   r2_9   r2_8   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_8c   r2_9   r2_8   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_9a   r2_8   b_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_9b   r2_8   b_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_9c   r2_8   b_tap  vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_10a  b_tap  r2_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_10b  b_tap  r2_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_10c  b_tap  r2_6   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_11a  r2_6   r2_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_11b  r2_6   r2_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_11c  r2_6   r2_5   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_12a  r2_5   r2_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_12b  r2_5   r2_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_12c  r2_5   r2_4   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_13a  r2_4   r2_3   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_13b  r2_4   r2_3   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_13c  r2_4   r2_3   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_14a  r2_3   r2_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_14b  r2_3   r2_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_14c  r2_3   r2_2   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_15a  r2_2   r2_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_15b  r2_2   r2_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_15c  r2_2   r2_1   vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_16a  r2_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_16b  r2_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5
xr2_16c  r2_1   vss    vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5

* R3, R4, R5 = 3.3 RU each, two bars of 1.65 RU, so R1/R3 = 2.42. The
* poly's own coefficient puts V_T ln(R(25)/R(T)) into V_EB1, which bends
* V_REF the same way as the branch, so R1/R3 sits well below XTI - 1 = 4.
xr3_1  c      r3_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=262.35
xr3_2  r3_1   a         vss sky130_fd_pr__res_xhigh_po_5p73 l=262.35
xr4_1  d      r4_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=262.35
xr4_2  r4_1   r0_top    vss sky130_fd_pr__res_xhigh_po_5p73 l=262.35
xr5_1  e      r5_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=262.35
xr5_2  r5_1   f         vss sky130_fd_pr__res_xhigh_po_5p73 l=262.35

* R_L = 4.19 RU of the same width, so V_REF depends on poly ratios alone.
* Five equal bars rather than four units and a 30 um piece: the kit's body
* equation turns negative near 9.1 / (bq2 Efac), about 190 V for a 30 um bar,
* and transients fell into that false state; 133.2 um bars put it near 725 V.
xrl_0  vl     rl_4      vss sky130_fd_pr__res_xhigh_po_5p73 l=133.2
xrl_1  rl_4   rl_3      vss sky130_fd_pr__res_xhigh_po_5p73 l=133.2
xrl_2  rl_3   rl_2      vss sky130_fd_pr__res_xhigh_po_5p73 l=133.2
xrl_3  rl_2   rl_1      vss sky130_fd_pr__res_xhigh_po_5p73 l=133.2
xrl_4  rl_1   vss       vss sky130_fd_pr__res_xhigh_po_5p73 l=133.2

* -----------------------------------------------------------------------------
* Core mirror, gate vg
* -----------------------------------------------------------------------------
* 75 fingers each, W 1 and two L 20 in series, a gm/Id near 10 for a ratio
* error 2.7 times below the old W 1 L 8 finger. Each finger has an
* always-on source switch like those of M8 and the trim units, so the output
* ratio does not depend on the switches' resistance or its drift.
xm0sw m0w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1sw m1w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2sw m2w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3sw m3w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=75 mult=75
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0u m0m vg m0w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0l m0s vg m0m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1u m1m vg m1w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1l m1s vg m1m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2u m2m vg m2w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2l m2s vg m2m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3u m3m vg m3w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3l m3s vg m3m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=75 mult=75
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
* 71 fingers of the core finger. The always-on switch matches the trim units' source switches.
xm8sw m8w vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=71 mult=71
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8u  m8m vg  m8w vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8l  m8s vg  m8m vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=71 mult=71
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc8  vl  vcas m8s vdd sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends lazref_core
