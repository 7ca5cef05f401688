* hand-written test input: the subcircuit lines of the resistor test cells, as an extracted netlist gives them
.subckt degeneration s1 s2 a1 a2 vss
.ends
.subckt single p n vss
.ends
.subckt two_arrays outp outn vdd s1 s2 a1 vss
.ends
.subckt bare a b vss
.ends
