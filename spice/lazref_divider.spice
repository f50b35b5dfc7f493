* =============================================================================
* lazref_divider.spice      Tap dividers, cascode bias and loop capacitors
* =============================================================================
* Unit RD is res_xhigh_po 2.85 x 156 um (112 kOhm).

.subckt lazref_divider vdd vss vg vcas vn vf c d e f c_tap e_tap f_tap vbp

* -----------------------------------------------------------------------------
* Tap dividers
* -----------------------------------------------------------------------------
* 8 RD units (900 kOhm) each. A1 compares the taps of C and E, both 3/8 up.
* D carries the same divider as C so that Q2 and Q3 see the same current;
* its tap is unused.
xrdc_1 c      rdc_7     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdc_2 rdc_7  rdc_6     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdc_3 rdc_6  rdc_5     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdc_4 rdc_5  rdc_4     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdc_5 rdc_4  c_tap     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdc_6 c_tap  rdc_2     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdc_7 rdc_2  rdc_1     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdc_8 rdc_1  vss       vss sky130_fd_pr__res_xhigh_po_2p85 l=156

xrdd_1 d      rdd_7     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdd_2 rdd_7  rdd_6     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdd_3 rdd_6  rdd_5     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdd_4 rdd_5  rdd_4     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdd_5 rdd_4  d_tap     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdd_6 d_tap  rdd_2     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdd_7 rdd_2  rdd_1     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrdd_8 rdd_1  vss       vss sky130_fd_pr__res_xhigh_po_2p85 l=156

xrde_1 e      rde_7     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrde_2 rde_7  rde_6     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrde_3 rde_6  rde_5     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrde_4 rde_5  rde_4     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrde_5 rde_4  e_tap     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrde_6 e_tap  rde_2     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrde_7 rde_2  rde_1     vss sky130_fd_pr__res_xhigh_po_2p85 l=156
xrde_8 rde_1  vss       vss sky130_fd_pr__res_xhigh_po_2p85 l=156

* F's divider is tapped 7/16 up, as R1 is for A0, in 16 half units of the
* same total area.
xrdf_1  f      rdf_15    vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_2  rdf_15 rdf_14    vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_3  rdf_14 rdf_13    vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_4  rdf_13 rdf_12    vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_5  rdf_12 rdf_11    vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_6  rdf_11 rdf_10    vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_7  rdf_10 rdf_9     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_8  rdf_9  rdf_8     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_9  rdf_8  f_tap     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_10 f_tap  rdf_6     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_11 rdf_6  rdf_5     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_12 rdf_5  rdf_4     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_13 rdf_4  rdf_3     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_14 rdf_3  rdf_2     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_15 rdf_2  rdf_1     vss sky130_fd_pr__res_xhigh_po_2p85 l=78
xrdf_16 rdf_1  vss       vss sky130_fd_pr__res_xhigh_po_2p85 l=78

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* Self-biased through RB (1.6 MOhm), so vcas exists before the core starts.
* The diode is two L 20 in series, so vcas sits about 0.15 V at ss, 1.62 V
* and -40 C, and M4 to M6 keep their V_SD under the drop of their
* degeneration with low resistors.
xmcb_1 vcas   vcas mcb_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb_2 mcb_1  vcas vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_1 vcas rb_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=400
xrb_2 rb_1 vss  vss sky130_fd_pr__res_xhigh_po_1p41 l=400

* -----------------------------------------------------------------------------
* Amplifier bias
* -----------------------------------------------------------------------------
* Twelve core fingers copy 12 I_REF/75 from vg into an NMOS mirror, which
* feeds twelve diode-connected W 1 L 8 fingers at vbp. The amplifiers copy
* vbp with W 1 L 8 fingers, so each carries about 33 nA whatever the core
* finger's V_SG. With vg at vdd the copy is off and vbp sits at vdd. The
* count sets how fast vbp follows vg at power-up, because A0 has no bias
* until it does, and 0.4 uA moves vbp within about 8 us.
xbg_a  bgm    vg   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=12 mult=12
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbg_b  bgn    vg   bgm   vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=12 mult=12
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn_d  bgn    bgn  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=8  m=12 mult=12
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn_o  vbp    bgn  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=8  m=12 mult=12
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp_d  vbp    vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=8  m=12 mult=12
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Loop capacitors and wire loads
* -----------------------------------------------------------------------------
* Core loop dominant pole at vg, referred to vdd to keep supply ripple off V_SG.
* 26.5 pF beside the mirror gates moves A0's crossover from 25 to 21 kHz at
* slow, where the taps' poles fell with the resistors' rise at -40 C.
xcc0 vg vdd sky130_fd_pr__cap_mim_m3_1 w=115 l=115
* Injection loops, referred to vdd for the same reason. E and F are joined
* by R5, so A1 and A2 both move their common mode. 58 pF each keeps both
* loops well below the amplifier's second pole near 400 kHz at -40 C and
* 1.98 V, where the injection mirror has its most gain.
xcc1 vn vdd sky130_fd_pr__cap_mim_m3_1 w=200 l=200
xcc2 vf vdd sky130_fd_pr__cap_mim_m3_1 w=170 l=170

* estimated wire loads of the taps and of the nets between blocks; the
* drawn core's own wiring comes from its extraction
cw_ct    c_tap  vss 20f
cw_et    e_tap  vss 20f
cw_ft    f_tap  vss 20f
cw_vg    vg     vss 50f
cw_vn    vn     vss 30f
cw_vf    vf     vss 20f
cw_vcas  vcas   vss 50f
cw_vbp   vbp    vss 50f
cw_bgn   bgn    vss 5f

.ends lazref_divider
