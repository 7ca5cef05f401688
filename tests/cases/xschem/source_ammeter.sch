v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {source_ammeter} 100 -460 0 0 0.6 0.6 {}
T {common-source stage with an ammeter in the source lead} 100 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 380 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 380 -120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
C {devices/ammeter.sym} 220 -140 0 0 {name=Vmeas savecurrent=true spice_ignore=0}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l5 lab=vss}
