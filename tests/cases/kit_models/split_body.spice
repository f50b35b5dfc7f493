* resistor file with a body equation over two lines and a comment between
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rbody = {2000*l/w} bq2 = 1.304 Efac = {1/l}
* body with its voltage coefficient
rbody r0 r1 resbody r = {rbody*(1.1228-0.1228*sqrt(1+(bq2*abs(v(r0,r1))*Efac)**2)
* a comment inside the continued line
+ )}
.model resbody r tc1 = {-1.47e-3-5e-7*2000} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
