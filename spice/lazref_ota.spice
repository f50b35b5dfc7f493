* =============================================================================
* lazref_ota.spice      Folded-cascode amplifier of A1 and A2
* =============================================================================
* Every bias current is a copy of a pfet W 1 L 8 finger (about 33 nA at vbp),
* so the amplifier draws nothing while vbp sits at vdd.

.subckt lazref_ota vdd vss inp inn out vbp

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* six fingers into the vcasn diode, about 0.2 uA, so the cascode gates
* settle within a few us of vbp at power-up (two left the fold cascodes off
* for 25 us after release)
xbias    vcasn      vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 40 in three stacks, fold nodes near 0.16 V
xdn_1    vcasn      vcasn  vcasn_low  vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_2    vcasn_low  vcasn  vss        vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy into the vcasp diode, three stacks
xref_1   vcasp      vcasn  ref_low    vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_2   ref_low    vcasn  vss        vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 40 in three stacks, about 0.24 V across the top sources
xdp_1    vcasp      vcasp  vcasp_high vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp_2    vcasp_high vcasp  vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* 60 fingers, 2 uA
xtail    tail       vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=60 mult=60 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The pair has its own well tied to tail. Without body effect V_SG stays low
* enough to leave 0.28 V across the tail at ss, -40 C and 0.34 V input.
* W/L 320 for weak inversion, 720 um2 per side for offset
xinp_1   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xinp_2   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xinp_3   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xinp_4   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_1   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_2   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_3   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_4   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ ad=34.8 as=34.8 pd=240.58 ps=240.58

* -----------------------------------------------------------------------------
* Folding mirror
* -----------------------------------------------------------------------------
* The sinks carry more current than the pair, so their mismatch reaches the
* input scaled by about 1.2. Each is two W 80 L 7.5 in series (1200 um2), close
* to weak inversion so that it saturates with 0.14 V across it.
xsink_p1 fold_p     mirror stack_p    vss  sky130_fd_pr__nfet_01v8 w=80 l=7.5
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_p2 stack_p    mirror vss        vss  sky130_fd_pr__nfet_01v8 w=80 l=7.5
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_n1 fold_n     mirror stack_n    vss  sky130_fd_pr__nfet_01v8 w=80 l=7.5
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_n2 stack_n    mirror vss        vss  sky130_fd_pr__nfet_01v8 w=80 l=7.5
+ ad=23.2 as=23.2 pd=160.58 ps=160.58

* L 6 for gain down to 0.3 V out, W 8 to keep the fold poles high
xcasn_p  mirror     vcasn  fold_p     vss  sky130_fd_pr__nfet_01v8 w=8 l=6
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasn_n  out        vcasn  fold_n     vss  sky130_fd_pr__nfet_01v8 w=8 l=6
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror start-up: at power-up the sink gates charge from the top source
* alone (133 nA into tens of pF), the fold nodes rise to the tail and the
* output can only be pulled up, for tens of us. This follower lifts the
* mirror gate while fold_p stands above it. In operation fold_p sits about
* 0.3 V below the mirror gate, so it is off (pA at 125 C against 133 nA).
xmst     vdd        fold_p mirror     vss  sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Output slew up. A folded cascode pulls its output up with the top source
* alone (133 nA into the 58 or 80 pF of vn and vf), so an output that
* overshot low recovers at about 2 mV/us. While the output side's sink is
* starved, fold_n rises towards the tail, and this follower then passes the
* pair's surplus to the output. In operation fold_n sits 0.2 V or more below
* the output, so it is off. A0 has none: during the kick it would hold vg
* up against the start-up circuit.
xost     vdd        fold_n out        vss  sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Top sources and cascodes
* -----------------------------------------------------------------------------
* 4 fingers, 133 nA. More current raises the fold poles and the offset.
xtop_p   top_p      vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_n   top_n      vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak inversion, 1.15 V out at 1.62 V
xcasp_p  mirror     vcasp  top_p      vdd  sky130_fd_pr__pfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasp_n  out        vcasp  top_n      vdd  sky130_fd_pr__pfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* estimated until the amplifier is drawn
cw_tail   tail    vss 20f
cw_fold_p fold_p  vss 15f
cw_fold_n fold_n  vss 15f
cw_mirror mirror  vss 20f
cw_top_p  top_p   vss 10f
cw_top_n  top_n   vss 10f
cw_vcasn  vcasn   vss 10f
cw_vcasp  vcasp   vss 10f
* pair well to substrate, about 3000 um2
cw_well   tail    vss 250f

.ends lazref_ota
