** hand-written reader case: a device the kit does not have
.subckt unknown_device a b vss
XM1 a b vss vss sky130_fd_pr__nfet_09v9_lvt L=0.35 W=2 nf=1 m=1
.ends
