# Hand-written sizer case: a matched pair at 0.69 um, under 200 % of the least width
kit = "sky130"

[[cell]]
name = "narrow"
netlist = "cells.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "narrow"
devices = ["R1", "R2"]
