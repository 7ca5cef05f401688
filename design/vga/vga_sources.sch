v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_sources} 0 -500 0 0 0.6 0.6 {}
T {PMOS current sources of the outputs, pfet_01v8_lvt, 192 um / 1 um per side} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 100 -380 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} 200 -380 0 0 {name=p3 lab=vcmfb}
C {devices/iopin.sym} 300 -380 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M11
W=96
L=1
nf=16
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vcmfb}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M12
W=96
L=1
nf=16
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=vcmfb}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
