** hand-written node totals case: a MOSFET with no kit subcircuit
.subckt bare_mosfet d g s vss
M1 d g s vss nmos L=0.35u W=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends
