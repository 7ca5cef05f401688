** hand-written reader case: a line cut off inside a quoted value
.subckt garbled a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W='2 * 3 nf=1 m=1
.ends
