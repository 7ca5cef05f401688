v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hierarchy} 100 -460 0 0 0.6 0.6 {}
T {cascode on top of an instance of amp_defaults} 100 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 60 -250 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} 60 -300 0 0 {name=p3 lab=vcas}
C {devices/opin.sym} 700 -300 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 700 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 700 -100 0 0 {name=p6 lab=vss}
C {amp_defaults.sym} 400 -200 0 0 {name=x1 W_N=4 L_N=0.5 W_P=4 L_P=1}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -350 0 0 {name=M3
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l6 lab=vcas}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l8 lab=mid}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l9 lab=vss}
