v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {case_nets} 100 -460 0 0 0.6 0.6 {}
T {common-source stage whose output label differs from its port in case} 100 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 60 -350 0 0 {name=p2 lab=vb}
C {devices/opin.sym} 380 -270 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 380 -400 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 380 -120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -340 0 0 {name=M2
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l5 lab=vb}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l8 lab=vdd}
