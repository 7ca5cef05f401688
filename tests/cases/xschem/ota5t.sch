v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota5t} 100 -560 0 0 0.6 0.6 {}
T {five-transistor OTA: nmos input pair, pmos mirror load, nmos tail} 100 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -250 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 620 -270 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 40 -60 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} 620 -460 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 620 -20 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=M2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M3
W=4
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -380 0 0 {name=M4
W=4
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 460 -410 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -60 0 0 {name=M5
W=4
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l20 lab=vss}
