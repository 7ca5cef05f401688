** hand-written schematics of the drawing tests' stacks with more than one gate net

* common-source pair in one ABBA island
.subckt island_pair inp inn d1 d2 s vss
XM1 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=2
XM2 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=2
.ends

* series stack of a two-input NAND gate
.subckt nand2_stack a b out vss
XM1 out a x vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XM2 x b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
.ends

* twelve fingers on the gate nets g12 and g34
.subckt stacked g12 g34 d1 d2 d3 d4 s vss
XM1 d1 g12 s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=2
XM2 d2 g12 s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=2
XM3 d3 g34 d1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4
XM4 d4 g34 d2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4
.ends

* pull-up of a three-input NOR gate
.subckt series3 a b c out vdd
XM1 x1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XM2 x2 b x1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XM3 out c x2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
.ends

* two-input NAND gate in two rows
.subckt nand2 a b out vdd vss
XM1 out a x vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM2 x b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM3 out a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XM4 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
.ends

* diode-connected mirror with an enable switch on its output
.subckt diode_mirror d1 en out vss
XM1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1
XM2 x d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1
XM3 out en x vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1
.ends
