# Hand-written sizer case: a budget on a group without a node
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
budget_ff = 5.0
