* two-level cell for the model's device copies
.subckt lazref_core vdd vss vg a vl
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1 a vss vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xm0 a vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
+ m=75 mult=75
xm8 vl vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=71 mult=71
C1 a vss 1f
.ends lazref_core
.subckt lazref_other a b
xr9 a b b sky130_fd_pr__res_xhigh_po_5p73 l=10
.ends lazref_other
