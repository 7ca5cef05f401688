** hand-written sizer case: a gate shorter than the drawn stacks allow
.subckt short_length in out vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 mult=1 m=1
.ends
