* =============================================================================
* lazref_ota_a0.spice      Folded-cascode amplifier of the core loop (A0)
* =============================================================================
* Same topology as lazref_ota, sized for offset and flicker noise and with a
* tail of about 6 uA for the core loop's speed. Every bias current is a copy
* of pfet fingers at vbp (a W 1 L 8 finger carries about 33 nA), so the
* amplifier draws nothing while vbp sits at vdd.

.subckt lazref_ota_a0 vdd vss inp inn out vbp

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* six fingers into the vcasn diode, about 0.2 uA, so the cascode gates
* settle within a few us of vbp at power-up (two left the fold cascodes off
* for 25 us after release)
xbias    vcasn      vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 40 in six stacks at about 33 nA each. The fold nodes sit lower than in
* A1 and A2, which the wider sinks below allow, so A0's output keeps its
* 80 dB range down to the 0.33 V of vg at ss, 1.62 V, -40 C with low
* resistors (three stacks left 43 mV of margin there, nine 27 mV)
xdn_1    vcasn      vcasn  vcasn_low  vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=6 mult=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_2    vcasn_low  vcasn  vss        vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=6 mult=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy into the vcasp diode, six stacks, the same 0.2 uA
xref_1   vcasp      vcasn  ref_low    vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=6 mult=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_2   ref_low    vcasn  vss        vss  sky130_fd_pr__nfet_01v8 w=1 l=20 m=6 mult=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 40 in three stacks, about 0.24 V across the top sources
xdp_1    vcasp      vcasp  vcasp_high vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp_2    vcasp_high vcasp  vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* About 6 uA: the pair's gm sets the core loop's crossover against the gate
* load of vg (about 130 pF), and 2 uA left it near 10 kHz. Fingers of L 2
* give about four W 1 L 8 fingers' current at a sixteenth of the gate area
* each, so vbp keeps a small load and follows vg quickly at power-up. The
* tail's current needs no matching.
xtail    tail       vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=2
+ m=42 mult=42 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Own well tied to tail, so no body effect. 32 fingers a side (5760 um2,
* eight times the shared amplifier's) for offset and flicker noise. Deep weak
* inversion keeps V_SG low, so the tail keeps its headroom at 0.37 V input.
xinp_1   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinp_2   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinp_3   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinp_4   fold_p     inp    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_1   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_2   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_3   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn_4   fold_n     inn    tail       tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
+ m=8 mult=8 ad=34.8 as=34.8 pd=240.58 ps=240.58

* -----------------------------------------------------------------------------
* Folding mirror
* -----------------------------------------------------------------------------
* Each sink is two W 80 L 20 in series, twice in parallel (W/L 4, 6400 um2),
* at about 3 uA. The width keeps gm/Id high and the saturation voltage low
* for the output range at 3 uA, and the area holds its offset at the input
* below the pair's.
xsink_p1 fold_p     mirror stack_p    vss  sky130_fd_pr__nfet_01v8 w=80 l=20 m=2 mult=2
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_p2 stack_p    mirror vss        vss  sky130_fd_pr__nfet_01v8 w=80 l=20 m=2 mult=2
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_n1 fold_n     mirror stack_n    vss  sky130_fd_pr__nfet_01v8 w=80 l=20 m=2 mult=2
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_n2 stack_n    mirror vss        vss  sky130_fd_pr__nfet_01v8 w=80 l=20 m=2 mult=2
+ ad=23.2 as=23.2 pd=160.58 ps=160.58

* L 6 for gain down to 0.3 V out, six W 8 fingers for the 3 uA of the
* six-microamp tail, so they run at a low inversion level with a small
* saturation voltage, and the fold poles stay high
xcasn_p  mirror     vcasn  fold_p     vss  sky130_fd_pr__nfet_01v8 w=8 l=6
+ m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasn_n  out        vcasn  fold_n     vss  sky130_fd_pr__nfet_01v8 w=8 l=6
+ m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror start-up: at power-up the sink gates charge from the top source
* alone (133 nA into tens of pF), the fold nodes rise to the tail and the
* output can only be pulled up, for tens of us. This follower lifts the
* mirror gate while fold_p stands above it. In operation fold_p sits about
* 0.3 V below the mirror gate, so it is off (pA at 125 C against 133 nA).
xmst     vdd        fold_p mirror     vss  sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Top sources and cascodes
* -----------------------------------------------------------------------------
* 133 nA each, as in the shared amplifier, from four series groups of 16
* fingers (W 16 L 32, 16 times the area), so they add about a quarter of
* the pair's offset
xtop_p1  top_p_1    vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_p2  top_p_2    vbp    top_p_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_p3  top_p_3    vbp    top_p_2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_p4  top_p      vbp    top_p_3    vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_n1  top_n_1    vbp    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_n2  top_n_2    vbp    top_n_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_n3  top_n_3    vbp    top_n_2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_n4  top_n      vbp    top_n_3    vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak inversion, 1.15 V out at 1.62 V
xcasp_p  mirror     vcasp  top_p      vdd  sky130_fd_pr__pfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasp_n  out        vcasp  top_n      vdd  sky130_fd_pr__pfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* estimated until the amplifier is drawn
cw_tail   tail    vss 60f
cw_fold_p fold_p  vss 40f
cw_fold_n fold_n  vss 40f
cw_mirror mirror  vss 30f
cw_top_p  top_p   vss 15f
cw_top_n  top_n   vss 15f
cw_vcasn  vcasn   vss 10f
cw_vcasp  vcasp   vss 10f
* pair well to substrate, about 15000 um2
cw_well   tail    vss 1.3p

.ends lazref_ota_a0
