** hand-written series stack of a two-input NAND gate, for the sizer and the drawing
.subckt nand2_sized a b out vss
XM1 out a x vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
XM2 x b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
.ends
