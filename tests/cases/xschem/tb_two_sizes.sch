v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_two_sizes} 100 -460 0 0 0.6 0.6 {}
T {testbench with two sizes of amp_defaults} 100 -420 0 0 0.3 0.3 {}
C {amp_defaults.sym} 400 -200 0 0 {name=x1 W_N=4 L_N=0.5 W_P=8 L_P=1}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l5 lab=0}
C {devices/vsource.sym} 100 -200 0 0 {name=Vdd value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l7 lab=0}
C {devices/vsource.sym} 200 -200 0 0 {name=Vin value="0.6 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l8 lab=in}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l9 lab=0}
C {devices/isource.sym} 250 -300 0 0 {name=Ib value=20u}
C {devices/lab_pin.sym} 250 -330 0 0 {name=l10 lab=vb}
C {devices/lab_pin.sym} 250 -270 0 0 {name=l11 lab=0}
C {devices/capa.sym} 550 -150 0 0 {name=Cload
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 550 -180 0 0 {name=l12 lab=out}
C {devices/lab_pin.sym} 550 -120 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} 700 -150 0 0 {name=s1 only_toplevel=false value=".control
op
ac dec 10 1e6 1e9
.endc"}
C {amp_defaults.sym} 400 -400 0 0 {name=x2 W_N=6 L_N=0.5 W_P=8 L_P=1}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l21 lab=in}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l22 lab=vb}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l23 lab=out2}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l25 lab=0}
