** hand-written reader case: a width given in metres
.subckt meters a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2e-6 nf=1 m=1
.ends
