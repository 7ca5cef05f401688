** hand-written block netlist in the form xschem writes
.subckt amp in out bias vdd vss
*.PININFO in:I out:O bias:I vdd:B vss:B
xcore in out mid vss core
xload out vdd vss load
xbias bias mid vdd vss biasing
.ends

* expanding   symbol:  core.sym # of pins=4
.subckt core in out mid vss
XM1 out in mid vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=1
.ends

.subckt load out vdd vss
XR1 out vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
.ends

.subckt biasing bias mid vdd vss
XM2 mid bias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
xhelper bias vdd helper
.ends

.subckt helper bias vdd
XM3 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1
+ W=2 nf=1 m=1
.ends
