* lazref_core, extracted by Magic
.subckt core vdd vss vg a b
X0 a vg m0s vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.18 ps=1.72 w=1 l=8
X1 m0s vg a vdd sky130_fd_pr__pfet_01v8 ad=0.18 pd=1.72 as=0.36 ps=2.72 w=1 l=8
X2 a vg m0s vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=8
X3 b vg m0s vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=8
X4 a vg m0s vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=4
X5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=159
C0 a b 1.5e-15
.ends core
