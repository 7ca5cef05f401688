# Hand-written sizer case: a resistor pair in the pattern AB, which is not common-centroid
kit = "sky130"

[[cell]]
name = "pair"
netlist = "cells.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "pair"
devices = ["R1", "R2"]
pattern = "AB"
