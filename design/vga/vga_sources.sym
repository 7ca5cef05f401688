v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=outp dir=inout}
T {outp} 55 4 0 1 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=inout}
T {outn} 55 24 0 1 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vcmfb dir=in}
T {vcmfb} -55 4 0 0 0.2 0.2 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
T {vdd} 55 44 0 1 0.2 0.2 {}
T {@symname} -55 80 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {PMOS sources} -55 95 0 0 0.15 0.15 {}
