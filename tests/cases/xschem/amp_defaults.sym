v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W_N=@W_N L_N=@L_N W_P=@W_P L_P=@L_P"
template="name=x1 W_N=2 L_N=0.5 W_P=4 L_P=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=in dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=vb dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 45 -50 0 0 0.2 0.2 {}
