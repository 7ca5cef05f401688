* hand-written test input: mixed in Magic's convention; X3 carries the n-diffusion total of mid (2.18 um2), and the p-diffusion of mid (M2) keeps its own shares
.subckt mixed vb vcas out vdd vss
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=2.18 ps=18.18 w=2 l=1
X1 mid vb vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X3 mid mid mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.53 pd=4.53 as=2.18 ps=18.18 w=2 l=0.5
X5 mid vcas out vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X7 vdd vb mid vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X8 out vcas mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.53 pd=4.53 as=0 ps=0 w=2 l=1
X10 mid mid mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0 ps=0 w=2 l=0.5
Cw0 mid out 1.2e-16
.ends mixed
