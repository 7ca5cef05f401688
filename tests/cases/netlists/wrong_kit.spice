** hand-written reader case: a device of a kit that does not exist
.subckt wrong_kit a b vss
XM1 a b vss vss nokit_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
.ends
