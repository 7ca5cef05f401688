** hand-written reader case: device values taken from the line itself and from a default of the same name
.param W=10
.subckt line_scope a b vss W=3
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W='4 * L' nf=1 mult=1 m=1
XM2 b a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=W nf=1 mult=1 m=1
.ends
