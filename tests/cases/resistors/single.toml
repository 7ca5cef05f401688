# Hand-written sizer case: a 0.35 um resistor of under 5 squares, built of parallel strips
kit = "sky130"

[[cell]]
name = "single"
netlist = "cells.spice"
rows = [["R1"]]
