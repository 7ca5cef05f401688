* hand-written test input: two MiM capacitors as xschem writes them
.subckt decap top1 top2 vdd vss
*.PININFO top1:I top2:I vdd:B vss:B
XC1 top1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC2 top2 vdd sky130_fd_pr__cap_mim_m3_1 W=6.5 L=17.25 MF=1 m=1
.ends
