** hand-written reader case: a transistor without W
.subckt missing_width a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 nf=1 m=1
.ends
