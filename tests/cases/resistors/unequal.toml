# Hand-written sizer case: a matched pair of unequal values
kit = "sky130"

[[cell]]
name = "unequal"
netlist = "cells.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "unequal"
devices = ["R1", "R2"]
