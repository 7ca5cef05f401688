v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="design/vga/make_symbols.py"
}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} 135 -205 0 0 0.2 0.2 {}
P 4 5 130 -190 -130 -190 -130 180 130 180 130 -190 {}
B 5 147.5 -172.5 152.5 -167.5 {name=a0 dir=inout}
L 7 130 -170 150 -170 {}
T {a0} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=b0 dir=inout}
L 7 130 -150 150 -150 {}
T {b0} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=a1 dir=inout}
L 7 130 -130 150 -130 {}
T {a1} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=b1 dir=inout}
L 7 130 -110 150 -110 {}
T {b1} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=a2 dir=inout}
L 7 130 -90 150 -90 {}
T {a2} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=b2 dir=inout}
L 7 130 -70 150 -70 {}
T {b2} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=a3 dir=inout}
L 7 130 -50 150 -50 {}
T {a3} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=b3 dir=inout}
L 7 130 -30 150 -30 {}
T {b3} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=a4 dir=inout}
L 7 130 -10 150 -10 {}
T {a4} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=b4 dir=inout}
L 7 130 10 150 10 {}
T {b4} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=a5 dir=inout}
L 7 130 30 150 30 {}
T {a5} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=b5 dir=inout}
L 7 130 50 150 50 {}
T {b5} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=a6 dir=inout}
L 7 130 70 150 70 {}
T {a6} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=b6 dir=inout}
L 7 130 90 150 90 {}
T {b6} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=a7 dir=inout}
L 7 130 110 150 110 {}
T {a7} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=b7 dir=inout}
L 7 130 130 150 130 {}
T {b7} 125 126 0 1 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=d1 dir=in}
L 4 -150 -170 -130 -170 {}
T {d1} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=d2 dir=in}
L 4 -150 -150 -130 -150 {}
T {d2} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=d3 dir=in}
L 4 -150 -130 -130 -130 {}
T {d3} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=d4 dir=in}
L 4 -150 -110 -130 -110 {}
T {d4} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=d5 dir=in}
L 4 -150 -90 -130 -90 {}
T {d5} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=d6 dir=in}
L 4 -150 -70 -130 -70 {}
T {d6} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=d7 dir=in}
L 4 -150 -50 -130 -50 {}
T {d7} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=vdd dir=inout}
L 7 130 150 150 150 {}
T {vdd} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=vss dir=inout}
L 7 130 170 150 170 {}
T {vss} 125 166 0 1 0.2 0.2 {}
