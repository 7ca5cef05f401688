v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="design/vga/make_symbols.py"
}
T {@symname} -60 195 0 0 0.3 0.3 {}
T {@name} 135 -215 0 0 0.2 0.2 {}
P 4 5 130 -200 -130 -200 -130 190 130 190 130 -200 {}
B 5 147.5 -182.5 152.5 -177.5 {name=s1 dir=inout}
L 7 130 -180 150 -180 {}
T {s1} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=s2 dir=inout}
L 7 130 -160 150 -160 {}
T {s2} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=a0 dir=inout}
L 7 130 -140 150 -140 {}
T {a0} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=b0 dir=inout}
L 7 130 -120 150 -120 {}
T {b0} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=a1 dir=inout}
L 7 130 -100 150 -100 {}
T {a1} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=b1 dir=inout}
L 7 130 -80 150 -80 {}
T {b1} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=a2 dir=inout}
L 7 130 -60 150 -60 {}
T {a2} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=b2 dir=inout}
L 7 130 -40 150 -40 {}
T {b2} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=a3 dir=inout}
L 7 130 -20 150 -20 {}
T {a3} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=b3 dir=inout}
L 7 130 0 150 0 {}
T {b3} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=a4 dir=inout}
L 7 130 20 150 20 {}
T {a4} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=b4 dir=inout}
L 7 130 40 150 40 {}
T {b4} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=a5 dir=inout}
L 7 130 60 150 60 {}
T {a5} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=b5 dir=inout}
L 7 130 80 150 80 {}
T {b5} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=a6 dir=inout}
L 7 130 100 150 100 {}
T {a6} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=b6 dir=inout}
L 7 130 120 150 120 {}
T {b6} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=a7 dir=inout}
L 7 130 140 150 140 {}
T {a7} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=b7 dir=inout}
L 7 130 160 150 160 {}
T {b7} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=vss dir=inout}
L 7 130 180 150 180 {}
T {vss} 125 176 0 1 0.2 0.2 {}
