* hand-written test input: a made-up strip model in the shape of the kit's, read without fault
.model rother r rsh = 10

.subckt sky130_fd_pr__res_other r0 r1
.model resbody r rsh = 5
r1 r0 r1 resbody w = 1 l = 1
.ends sky130_fd_pr__res_other

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* Effective length and width
+ 
.param  leff = {l-0.1}
+ weff = {w-0.2+2*sw_polycd}
+ bq2 = 1.5 ;  voltage coefficient
+ rhead0 = {100/(weff-0.1*max(1-w,0)+1)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.1*max(1-w,0))} ;  narrow strips below w = 1
+ rhead = {rhead0*sw_poly_head_res*(1+MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+MC_MM_SWITCH*AGAUSS(0,1.0,1))}

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+bq2*abs(v(t1,t2)))*
+ (1+0.01*tanh(v(sub,r1)))}

.model resbody r tc1 = 0.01 tc2 = 0 tnom = 25
.model reshead r tc1 = 0.001 tc2 = 1e-5 tnom = 27
.ends sky130_fd_pr__res_xhigh_po
