** hand-written cases of the fold choice under a capacitance budget
* Degenerated NMOS pair and its PMOS loads, for two rows
.subckt stage inp inn outp outn vb s1 s2 vdd vss
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 m=1
XM2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=1 m=1
XM3 outn vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 m=1
XM4 outp vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 m=1
.ends

* Degenerated NMOS pair over a MOS capacitor bank that sets the cell's width
.subckt ballast inp inn outp outn s1 s2 g vss
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=60 nf=1 m=1
XM2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=60 nf=1 m=1
XM5 vss g vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 m=1
.ends

* PMOS mirror in ABBA with its diode
.subckt pmirror d1 d2 vdd
XM1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.88 W=12.39 nf=1 m=1
XM2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.88 W=12.39 nf=1 m=1
.ends
