** hand-written sizer cases: small groups whose named node's fold count and place the brute-force test checks
* One device of 603 grid steps, an open trail at M = 1
.subckt open_drain d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.015 nf=1
.ends

* The same device without dummies
.subckt open_bare d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.015 nf=1
.ends

* Two parallel devices, a closed trail d-s-d at M = 1
.subckt parallel d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
XM2 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
.ends

* The same parallel devices, sized at a set N_F
.subckt parallel_folds d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
XM2 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
.ends

* Series stack of a three-input NAND gate
.subckt nand3 a b c out vss
XM1 out a x1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM2 x1 b x2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM3 x2 c vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
.ends

* PMOS common-source pair
.subckt pmos_pair g1 g2 d1 d2 s vdd
XM1 d1 g1 s vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XM2 d2 g2 s vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
.ends

* Two devices on separate nets, one group of two islands
.subckt apart g d1 d2 s1 s2 vss
XM1 d1 g s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM2 d2 g s2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
.ends
