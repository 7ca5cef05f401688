** hand-written copy of the VGA pair and tail schematics, for the sizer tests
.subckt vga_tail s1 s2 vcas ibias vss
XM5 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=1 mult=3 m=3
XM6 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=1 mult=3 m=3
XM7 s1 vcas t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=96 nf=1 mult=3 m=3
XM8 s2 vcas t2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=96 nf=1 mult=3 m=3
XM9 t0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=12 nf=1 mult=1 m=1
XM10 ibias vcas t0 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=1 mult=1 m=1
.ends
.subckt vga_pair inp inn outp outn s1 s2 vss
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 mult=1 m=1
XM2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 mult=1 m=1
.ends
