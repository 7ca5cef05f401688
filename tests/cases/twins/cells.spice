** hand-written cases of the twin rule
* Five-transistor OTA with a PMOS mirror load, its diode on da
.subckt ota inp inn out vbn vdd vss
*.PININFO inp:I inn:I out:O vbn:I vdd:B vss:B
XM1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 m=1
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 m=1
XM3 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 m=1
XM4 out da vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 m=1
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 m=1
.ends

* NMOS pair with one drain on vdd
.subckt vddpair inp inn out vbn vdd vss
*.PININFO inp:I inn:I out:O vbn:I vdd:B vss:B
XM1 out inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 m=1
XM2 vdd inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 m=1
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 m=1
.ends
