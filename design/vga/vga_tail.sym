v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="design/vga/make_symbols.py"
}
T {@symname} -60 35 0 0 0.3 0.3 {}
T {@name} 135 -55 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 30 130 30 130 -40 {}
B 5 147.5 -22.5 152.5 -17.5 {name=s1 dir=inout}
L 7 130 -20 150 -20 {}
T {s1} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=s2 dir=inout}
L 7 130 0 150 0 {}
T {s2} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vcas dir=in}
L 4 -150 -20 -130 -20 {}
T {vcas} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ibias dir=in}
L 4 -150 0 -130 0 {}
T {ibias} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 7 130 20 150 20 {}
T {vss} 125 16 0 1 0.2 0.2 {}
