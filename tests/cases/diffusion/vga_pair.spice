* hand-written test input: vga_pair in Magic's convention, worked by hand for 25 um fingers, K_i = 0.28 um, K_e = 0.265 um
* inner region 7 um2 and 50.56 um, split half and half (3.5 um2, 25.28 um); end region 6.625 um2 and 50.53 um
* s1 and s2: 4 end and 4 inner regions each, 54.5 um2 and 404.36 um, carried by X0 and X3
.subckt vga_pair inp inn outp outn s1 s2 vss
X0 s1 s1 s1 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=54.5 ps=404.36 w=25 l=0.35
X1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
X2 s1 s1 s1 vss sky130_fd_pr__nfet_01v8_lvt ad=6.625 pd=50.53 as=0 ps=0 w=25 l=0.35
X3 s2 s2 s2 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=54.5 ps=404.36 w=25 l=0.35
X4 s2 inn outp vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
X5 s1 inp outn vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
X6 s2 s2 s2 vss sky130_fd_pr__nfet_01v8_lvt ad=6.625 pd=50.53 as=0 ps=0 w=25 l=0.35
X7 s1 s1 s1 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=0 ps=0 w=25 l=0.35
X8 s1 s1 s1 vss sky130_fd_pr__nfet_01v8_lvt ad=6.625 pd=50.53 as=0 ps=0 w=25 l=0.35
X9 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
X10 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
X11 s2 s2 s2 vss sky130_fd_pr__nfet_01v8_lvt ad=6.625 pd=50.53 as=0 ps=0 w=25 l=0.35
X12 s2 s2 s2 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=0 ps=0 w=25 l=0.35
X13 s1 inp outn vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
X14 s2 inn outp vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
X15 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=0.35
Cw0 outn s1 1.4e-14
Cw1 outp s2 1.45e-14
.ends vga_pair
