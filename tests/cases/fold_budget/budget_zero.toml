# Hand-written sizer case: a budget of zero
kit = "sky130"
design = "pmirror"

[[cell]]
name = "pmirror"
netlist = "cells.spice"
rows = [["mirror"]]

[[group]]
name = "mirror"
cell = "pmirror"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d2"
budget_ff = 0
