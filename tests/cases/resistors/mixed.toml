# Hand-written sizer case: a resistor and a MOS device in one cell
kit = "sky130"

[[cell]]
name = "mixed"
netlist = "cells.spice"
rows = [["R1"], ["M1"]]
