** hand-written sizer case: group widths that share no legal finger
.subckt series_gcd a b c g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 mult=1 m=1
XM2 b g c vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.63 nf=1 mult=1 m=1
.ends
.subckt off_grid a g vss
XM1 a g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.0025 nf=1 mult=1 m=1
.ends
.subckt pattern_off_grid outp outn inp inn s vss
XM1 outn inp s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10.005 nf=1 mult=1 m=1
XM2 outp inn s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10.005 nf=1 mult=1 m=1
.ends
