* hand-written reader case: the OTA with its mirror on the global net VDD and its tail on GND
.global VDD
.subckt ota5t inp inn out vbn vss
XM1 x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1
XM3 x x VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1
XM4 out x VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1
XM5 tail vbn GND GND sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1
.ends
