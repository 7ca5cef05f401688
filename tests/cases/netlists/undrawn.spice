** hand-written sizer case: a kit device that no layout primitive draws
.subckt undrawn ibias t1 vss
XM9 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=12 nf=1 mult=1 m=1
XM5 t1 ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 mult=1 m=1
.ends
