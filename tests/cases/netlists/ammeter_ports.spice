** hand-written reader case: an ammeter between two ports of a cell
.subckt ammeter_ports in out vss vsub
XM1 out in vss vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1
Vmeas vss vsub 0
.save i(vmeas)
.ends
