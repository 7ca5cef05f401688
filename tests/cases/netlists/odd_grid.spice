** hand-written sizer case: three fingers from one source, W_g an odd number of 5 nm steps
.subckt odd_grid a b c s vss
XM1 a vss s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.005 nf=1 mult=1 m=1
XM2 b vss s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.005 nf=1 mult=1 m=1
XM3 c vss s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.005 nf=1 mult=1 m=1
.ends
.subckt narrow a b c s vss
XM1 a vss s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.8 nf=1 mult=1 m=1
XM2 b vss s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.8 nf=1 mult=1 m=1
XM3 c vss s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.8 nf=1 mult=1 m=1
.ends
.subckt odd_single a s vss
XM1 a vss s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.005 nf=1 mult=1 m=1
.ends
