** hand-written reader case: a width from a parameter that is never set
.subckt undefined_parameter a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=wnone nf=1 m=1
.ends
