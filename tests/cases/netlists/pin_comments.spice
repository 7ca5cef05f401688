** hand-written reader case: xschem's pin comments that disagree with the .subckt line
.subckt pin_comments in out vss
*.ipin in
*.opin out
*.iopin vss
*.ipin ibias
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=1 m=1
.ends
