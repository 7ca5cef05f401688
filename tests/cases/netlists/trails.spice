** hand-written cases of common-centroid groups in one island, and series stacks
* Common-source pair, ABBA with one unit per half: D1-A-S-B-D2-B-S-A-D1
.subckt cs_pair inp inn d1 d2 s vss
XM1 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM2 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
.ends

* Current mirror with its diode, ABBA
.subckt mirror d1 d2 vss
XM1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
XM2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
.ends

* Stacking example of Figure 6 of the appendix: W = 100, 100, 200, 200 um
.subckt chain g12 g34 s d3 d4 vss
XM1 d1 g12 s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 m=1
XM2 d2 g12 s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 m=1
XM3 d3 g34 d1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=200 nf=1 m=1
XM4 d4 g34 d2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=200 nf=1 m=1
.ends

* Degenerated pair, whose sources are two nets
.subckt degenerated inp inn d1 d2 s1 s2 vss
XM1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM2 d2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
.ends

* Series stack of a two-input NAND gate
.subckt nand2_stack a b out vss
XM1 out a x vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM2 x b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends

* Three matched sinks on one source net
.subckt star ibias a b c vss
XM1 a ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1
XM2 b ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1
XM3 c ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1
.ends

* Two 3x outputs of a mirror with its diode, 3:3:1, which has a common-centroid trail and no mirror image
.subckt mirror331 da db dc vss
XM1 da dc vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 m=1
XM2 db dc vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 m=1
XM3 dc dc vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1
.ends

* The common-source pair again, sized at N_F = 2
.subckt cs_pair_folded inp inn d1 d2 s vss
XM1 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM2 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
.ends

* The Figure 6 chain again, sized at N_F = 1 with 50 um fingers
.subckt chain_unfolded g12 g34 s d3 d4 vss
XM1 d1 g12 s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 m=1
XM2 d2 g12 s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 m=1
XM3 d3 g34 d1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=200 nf=1 m=1
XM4 d4 g34 d2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=200 nf=1 m=1
.ends

* A 1:1:1 mirror whose diode is as large as its two outputs, so only da and db are twins
.subckt mirror111 da db dc vss
XM1 da dc vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
XM2 db dc vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
XM3 dc dc vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
.ends
