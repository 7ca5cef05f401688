* hand-written test input: d1 carries 100 fF and d2 94.99 fF, all to vss, so d1/d2 differ by 5.01 %
.subckt pair inp inn d1 d2 s vss
X0 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X1 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
Cw0 d1 vss 100f
Cw1 d2 vss 94.99f
Cw2 inp vss 1f
Cw3 inn vss 1f
.ends pair
