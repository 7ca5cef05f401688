v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_pair} 160 -380 0 0 0.6 0.6 {}
T {input pair, nfet_01v8_lvt} 160 -340 0 0 0.3 0.3 {}
N 140 -200 180 -200 {lab=inp}
N 460 -200 420 -200 {lab=inn}
N 380 -230 380 -270 {lab=outp}
N 220 -230 220 -270 {lab=outn}
N 220 -170 220 -130 {lab=s1}
N 380 -170 380 -130 {lab=s2}
N 220 -200 300 -200 {lab=vss}
N 380 -200 300 -200 {lab=vss}
N 300 -200 300 -130 {lab=vss}
C {devices/ipin.sym} 140 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 460 -200 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 380 -270 3 0 {name=p3 lab=outp}
C {devices/opin.sym} 220 -270 3 0 {name=p4 lab=outn}
C {devices/iopin.sym} 220 -130 1 0 {name=p5 lab=s1}
C {devices/iopin.sym} 380 -130 1 0 {name=p6 lab=s2}
C {devices/iopin.sym} 300 -130 1 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=100
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 1 {name=M2
W=100
L=0.35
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
