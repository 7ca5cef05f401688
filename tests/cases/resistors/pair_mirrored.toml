# Hand-written sizer case: a matched pair without a pattern, drawn as a mirror image
kit = "sky130"

[[cell]]
name = "pair"
netlist = "cells.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "pair"
devices = ["R1", "R2"]
