v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_bias} 0 -500 0 0 0.6 0.6 {}
T {cascode gate vcas from the bias line, nfet_01v8_lvt diode over a triode nfet} 0 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 100 -380 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} 200 -380 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 300 -380 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MB1
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MB2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MB3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l9 lab=vcas}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MB4
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l13 lab=vcas}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=vcas}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l15 lab=xb}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MB5
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l18 lab=vcas}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l20 lab=vss}
