** hand-written sizer case: a device named like the left dummy gate of the stack pair.0
.subckt dummy_name d1 d2 g s vss
XM1 d1 g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XDUMMY_PAIR_0_LEFT d2 g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
.ends
