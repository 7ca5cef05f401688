** hand-written node totals case: an area with a scale suffix, while the sized netlist gives um2
.subckt suffix d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58p as=0.58 pd=4.58 ps=4.58 m=1
.ends
