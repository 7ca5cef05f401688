# Hand-written sizer case: two widths in one array
kit = "sky130"

[[cell]]
name = "widths"
netlist = "cells.spice"
rows = [["R1", "R2"]]
