** hand-written node totals case: an area given as an expression, as xschem writes it
.subckt expression d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as=0.58
+ pd=4.58 ps=4.58 m=1
.ends
