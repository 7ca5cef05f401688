** hand-written node totals case: two cells, a repeated device, a shorted dummy, a continuation line
.subckt amp in out tail vss
XM1 out in tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.06 pd=4.56 ps=9.06 m=2
Xdummy tail tail tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
+ ad=0.67 as=0 pd=6.76 ps=0 m=1
C1 out vss 10f
XR1 out vss vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
.ends amp

.subckt Copy IN OUT vss
XM1 OUT IN vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3
.ends copy

XM9 a b c vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.1 as=0.2 pd=1 ps=2
.end
