* hand-written sizer cases: resistor cells of res_xhigh_po strips
.subckt pair a b c vss
XR1 a c vss sky130_fd_pr__res_xhigh_po_1p41 L=3.5 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41 L=3.5 mult=1 m=1
.ends
.subckt unequal a b c vss
XR1 a c vss sky130_fd_pr__res_xhigh_po_1p41 L=3.5 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41 L=3.6 mult=1 m=1
.ends
.subckt narrow a b c vss
XR1 a c vss sky130_fd_pr__res_xhigh_po_0p69 L=7 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_xhigh_po_0p69 L=7 mult=1 m=1
.ends
.subckt widths a b c vss
XR1 a c vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_xhigh_po_2p85 L=20 mult=1 m=1
.ends
.subckt repeated a c vss
XR1 a c vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=2 m=2
.ends
.subckt high a c vss
XR1 a c vss sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1
.ends
.subckt mixed a c g vss
XR1 a c vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XM1 c g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
.ends
.subckt trio a b c d vss
XR1 a d vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XR2 b d vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XR3 c d vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
.ends
.subckt single a c vss
XR1 a c vss sky130_fd_pr__res_xhigh_po_0p35 L=0.5 mult=1 m=1
.ends
