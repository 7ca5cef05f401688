v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_cmfb} 0 -500 0 0 0.6 0.6 {}
T {common-mode loop: output sense, reference from a copy of the pair, nfet comparator into the PMOS diode} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 100 -380 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} 200 -380 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 300 -380 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 400 -380 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} 500 -380 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 600 -380 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 700 -380 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=RS1A
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=sp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 100 0 0 0 {name=RS1B
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 lab=sp}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 lab=sense}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 0 0 {name=RS2A
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 lab=sn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 0 0 0 {name=RS2B
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=sn}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 lab=sense}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 0 0 0 {name=RL1
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=lift}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 0 0 0 {name=RL2
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 lab=lift}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 lab=sense}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 0 0 0 {name=RT1
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=top1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 0 0 0 {name=RT2
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l22 lab=top1}
C {devices/lab_pin.sym} 700 30 0 0 {name=l23 lab=top2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 0 0 0 {name=RT3
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 lab=top2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 lab=vref}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 0 0 0 {name=RB1
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l28 lab=vref}
C {devices/lab_pin.sym} 900 30 0 0 {name=l29 lab=bot1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 0 0 0 {name=RB2
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l31 lab=bot1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l32 lab=bot2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1100 0 0 0 {name=RB3
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l34 lab=bot2}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l35 lab=bot3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 0 0 0 {name=RB4
L=13.37
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l37 lab=bot3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l38 lab=rs}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MC1
W=1.5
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l41 lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l42 lab=rs}
C {devices/lab_pin.sym} 20 200 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MC2
W=1.5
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l46 lab=rs}
C {devices/lab_pin.sym} 220 200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MC3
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l48 lab=rs}
C {devices/lab_pin.sym} 380 200 0 0 {name=l49 lab=ibias}
C {devices/lab_pin.sym} 420 230 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MC4
W=20
L=10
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
C {devices/lab_pin.sym} 620 170 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l53 lab=vref}
C {devices/lab_pin.sym} 620 230 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MA1
W=16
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l56 lab=da}
C {devices/lab_pin.sym} -20 400 0 0 {name=l57 lab=sense}
C {devices/lab_pin.sym} 20 430 0 0 {name=l58 lab=tc}
C {devices/lab_pin.sym} 20 400 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MA2
W=16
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
C {devices/lab_pin.sym} 220 370 0 0 {name=l60 lab=vcmfb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l61 lab=vref}
C {devices/lab_pin.sym} 220 430 0 0 {name=l62 lab=tc}
C {devices/lab_pin.sym} 220 400 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MA3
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
C {devices/lab_pin.sym} 420 370 0 0 {name=l64 lab=tc}
C {devices/lab_pin.sym} 380 400 0 0 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 420 430 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MA4
W=5.35
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 0 {name=l68 lab=vcmfb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l69 lab=vcmfb}
C {devices/lab_pin.sym} 620 370 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MA5
W=5.35
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 0 {name=l72 lab=da}
C {devices/lab_pin.sym} 780 400 0 0 {name=l73 lab=da}
C {devices/lab_pin.sym} 820 370 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l75 lab=vdd}
