** hand-written reader case: a kit metal resistor, which xschem writes as an R line
.subckt metal_resistor a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=1 m=1
R1 a b sky130_fd_pr__res_generic_m1 W=1 L=10 m=1
.ends
