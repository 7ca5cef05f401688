v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_tail} 60 -400 0 0 0.6 0.6 {}
T {cascoded tail sinks mirrored 24:1 from M9, with M10 as its cascode replica, nfet_01v8_lvt} 60 -360 0 0 0.3 0.3 {}
N 120 -100 160 -100 {lab=vss}
N 120 -130 120 -160 {lab=t0}
N 120 -160 120 -190 {lab=t0}
N 120 -250 120 -290 {lab=ibias}
N 120 -220 160 -220 {lab=vss}
N 120 -70 120 -30 {lab=vss}
N 240 -100 280 -100 {lab=ibias}
N 320 -100 360 -100 {lab=vss}
N 320 -70 320 -30 {lab=vss}
N 320 -190 320 -160 {lab=t1}
N 320 -160 320 -130 {lab=t1}
N 320 -160 360 -160 {lab=t1}
N 240 -220 280 -220 {lab=vcas}
N 320 -220 360 -220 {lab=vss}
N 320 -250 320 -290 {lab=s1}
N 660 -100 620 -100 {lab=ibias}
N 580 -100 540 -100 {lab=vss}
N 580 -70 580 -30 {lab=vss}
N 580 -190 580 -160 {lab=t2}
N 580 -160 580 -130 {lab=t2}
N 580 -160 540 -160 {lab=t2}
N 660 -220 620 -220 {lab=vcas}
N 580 -220 540 -220 {lab=vss}
N 580 -250 580 -290 {lab=s2}
C {devices/iopin.sym} 320 -290 3 0 {name=p1 lab=s1}
C {devices/iopin.sym} 580 -290 3 0 {name=p2 lab=s2}
C {devices/ipin.sym} 240 -220 0 0 {name=p3 lab=vcas}
C {devices/ipin.sym} 120 -290 1 0 {name=p4 lab=ibias}
C {devices/iopin.sym} 120 -30 1 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l14 lab=vcas}
C {devices/lab_pin.sym} 160 -220 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l16 lab=t0}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l10 lab=t2}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l11 lab=vcas}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M9
W=12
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -220 0 0 {name=M10
W=12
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M5
W=96
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -220 0 0 {name=M7
W=96
L=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 1 {name=M6
W=96
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -220 0 1 {name=M8
W=96
L=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
