** hand-written reader case: parameters, continuation lines and a subcircuit
.param wpair=100 lpair=0.35
.subckt pair_params inp inn outp outn s1 s2 vss
*.PININFO inp:I inn:I outp:O outn:O s1:B s2:B vss:B
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=lpair W=wpair nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ mult=1 m=1
XM2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt L={lpair} W='wpair / 2' nf=1 mult=2 m=2
.ends
.end
