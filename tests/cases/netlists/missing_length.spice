** hand-written reader case: a transistor without L
.subckt missing_length a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt W=2 nf=1 m=1
.ends
