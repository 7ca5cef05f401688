v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ideal_elements} 100 -460 0 0 0.6 0.6 {}
T {common-source stage drawn with ideal parts} 100 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 380 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 380 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 380 -120 0 0 {name=p4 lab=vss}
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
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
C {devices/res.sym} 500 -300 0 0 {name=R1
value=10k
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l6 lab=out}
C {devices/capa.sym} 600 -300 0 0 {name=C1
m=1
value=200f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l8 lab=vss}
C {devices/vsource.sym} 700 -300 0 0 {name=V1 value=0.6 savecurrent=false}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l9 lab=vb}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l10 lab=vss}
C {devices/isource.sym} 800 -300 0 0 {name=I0 value=20u}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l12 lab=vb}
