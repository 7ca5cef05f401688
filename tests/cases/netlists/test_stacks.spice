** hand-written test stacks with K_e above K_i: two contact columns in every end region
* Pair on one source net, no dummies: D1-A-S-B-D2-B-S-A-D1
.subckt stack_free inp inn d1 d2 s vss
XM1 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM2 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
.ends

* Current mirror with its diode, ABBA, with dummies
.subckt stack_dummies d1 d2 vss
XM1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XM2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
.ends

* Three devices on one net of odd degree, so M = 2
.subckt stack_odd g a b c x vss
XM1 a g x vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.2 nf=1 m=1
XM2 b g x vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.2 nf=1 m=1
XM3 c g x vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.2 nf=1 m=1
.ends

* Single 0.42 um device, an open trail with M = 1
.subckt stack_single g out vss
XM1 out g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends

* Six fingers: three sinks of two fingers each on one source net
.subckt stack_six g d1 d2 d3 vss
XM1 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XM2 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XM3 d3 g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
.ends

* PMOS mirror, ABBA, with dummies
.subckt stack_pfet d1 d2 vdd
XM1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3 nf=1 m=1
XM2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3 nf=1 m=1
.ends

* PMOS loads on vdd, ABBA, whose outputs are twins
.subckt stack_loads bias outp outn vdd
XM1 outn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XM2 outp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 m=1
.ends

* MOS capacitor, drain and source on one net
.subckt stack_moscap top bot vss
XM1 bot top bot vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
.ends

* Follower and its sink on one output, two stacks in one row, beside a PMOS row on vdd
.subckt stack_follower in bias out pout vdd vss
XM1 vdd in out vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM2 pout in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XM3 out bias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
.ends
