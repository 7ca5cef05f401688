* hand-written test input: a resistor pair whose a carries 10 fF and b 9.4 fF to vss, 6 % apart
.subckt rpair a b c vss
X0 a c vss sky130_fd_pr__res_xhigh_po_1p41 l=10
X1 b c vss sky130_fd_pr__res_xhigh_po_1p41 l=10
Cw0 a vss 10f
Cw1 b vss 9.4f
.ends rpair
