v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {param_after_ends} 100 -460 0 0 0.6 0.6 {}
T {matched pair sized by parameters of a code block} 100 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 60 -250 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 380 -270 0 0 {name=p3 lab=outn}
C {devices/opin.sym} 380 -300 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} 380 -120 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 380 -90 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=wpair
L=lpair
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M2
W=wpair
L=lpair
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 lab=vss}
C {devices/code_shown.sym} 500 -360 0 0 {name=s1 only_toplevel=false place=end value=".param wunit=2
.param wpair='2 * wunit' lpair=0.5"}
