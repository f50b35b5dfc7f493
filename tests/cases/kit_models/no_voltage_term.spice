* resistor file whose body depends on its voltage in another form
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rbody = {2000*l/w}
rbody r0 r1 resbody r = {rbody*(1+0.01*abs(v(r0,r1)))}
.model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
