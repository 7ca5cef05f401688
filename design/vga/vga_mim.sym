v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="design/vga/make_symbols.py"
}
T {@symname} -60 25 0 0 0.3 0.3 {}
T {@name} 135 -45 0 0 0.2 0.2 {}
P 4 5 130 -30 -130 -30 -130 20 130 20 130 -30 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vcas dir=in}
L 4 -150 -10 -130 -10 {}
T {vcas} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vcmfb dir=in}
L 4 -150 10 -130 10 {}
T {vcmfb} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vdd dir=inout}
L 7 130 -10 150 -10 {}
T {vdd} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vss dir=inout}
L 7 130 10 150 10 {}
T {vss} 125 6 0 1 0.2 0.2 {}
