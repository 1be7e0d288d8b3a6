* base card in the kit's form, with made-up numbers: tc1 = -1.0e-3 and tc2 = 4e-6

.subckt  sky130_fd_pr__res_xhigh_po__base r1 r2 b
+ w=1 l=1 mult=1
.param  rsheet = 2000.0
+ vc1_body = -1.00e-3
+ rbody = {l*rsheet/w}
rbody ra r2 r = {rbody*(1+abs(v(r1,r2))*vc1_body)}
+ tc1 = -1.0e-3
+ tc2 = 4e-6
*+tnom = 30.0
rend r1 ra r = {100/w}
.model resbody r tc1 = {-9e-3} tc2 = 9e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po__base
