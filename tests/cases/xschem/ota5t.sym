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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=inp dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=vbn dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {+} -52 -40 0 0 0.2 0.2 {}
T {-} -52 20 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
