* hand-written test input: cs_pair with a finger X6 of L = 0.5 um between d2 and s that no device of the prediction is
.subckt cs_pair inp inn d1 d2 s vss
X0 s inn d2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X1 d1 d1 d1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.265 pd=2.53 as=1.09 ps=10.18 w=1 l=0.35
X2 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X3 s inp d1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X4 d1 d1 d1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0 ps=0 w=1 l=0.35
X5 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X6 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
Cw0 d1 s 2.1e-16
Cw1 d2 s 2.1e-16
Cw2 inp inn 6e-17
.ends cs_pair
