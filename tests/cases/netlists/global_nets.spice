** hand-written reader case: a cell tied to ngspice's global nets
.global vpwr
.subckt global_nets in out vss
XM1 out in GND GND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1
XM2 out in vpwr vpwr sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1
XM3 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1
.ends
