** hand-written case: one wide device folded into 50 um fingers
.subckt wide d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3000 nf=1 m=1
.ends
