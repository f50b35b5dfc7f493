* standard-cell netlist in the kit's layout, three made-up cells
.subckt cell_buf A VGND VNB VPB VPWR X
XB1 VGND A n VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XB2 VGND n X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt cell_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt cell_open A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.subckt cell_after A Y
.ends
